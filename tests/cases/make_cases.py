import numpy as np
from pathlib import Path

ROOT = Path(__file__).resolve().parent

def write(path, names, columns, fmt=None):
    path = ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(f"{n:<15}" for n in names)]
    for row in zip(*columns):
        lines.append("".join(f"{v: .8e} " for v in row))
    path.write_text("\n".join(lines) + "\n")

# table
write("table/good.txt", ["vpd", "vpd", "z0", "z15"],
      [np.arange(3.0), np.arange(3.0), 2 * np.arange(3.0), -np.arange(3.0)])
write("table/complex.txt", ["frequency", "v(b)", "v(b)"], [[1.0, 10.0], [1.0, 0.5], [0.0, -0.5]])
(ROOT / "table/empty.txt").write_text("")
(ROOT / "table/header_only.txt").write_text(" level           vpd             cds            \n")
(ROOT / "table/no_header.txt").write_text(" 0.00000000e+00  5.00000000e-01  4.00000000e-01 \n 1.00000000e+00  7.50000000e-01  6.00000000e-01 \n")
(ROOT / "table/ragged.txt").write_text(" level           vpd             cds            \n 0.00000000e+00  5.00000000e-01  4.00000000e-01 \n 1.00000000e+00  7.50000000e-01 \n")
(ROOT / "table/nan.txt").write_text(" level           vpd             cds            \n 0.00000000e+00  5.00000000e-01  nan \n 1.00000000e+00  7.50000000e-01  6.00000000e-01 \n")

# linearity
vpd = np.arange(0.5, 1.51, 0.25)
u = (vpd - 1) / 0.5
cds = 0.4 + 0.8 * (vpd - 1) + 0.01 * u ** 2
level = np.arange(len(vpd), dtype=float)
write("linearity/good/linearity.txt", ["level", "vpd", "cds"], [level, vpd, cds])
write("linearity/short/linearity.txt", ["level", "vpd", "cds"], [level[:2], vpd[:2], cds[:2]])
write("linearity/no_column/linearity.txt", ["level", "vpd", "z0"], [level, vpd, cds])
text = (ROOT / "linearity/good/linearity.txt").read_text().splitlines()
text[3] = text[3].replace("e-01", "e-0l", 1)
(ROOT / "linearity/garbled").mkdir(exist_ok=True)
(ROOT / "linearity/garbled/linearity.txt").write_text("\n".join(text) + "\n")

# rowgain
vpd = np.arange(1.0, 2.01, 0.25)
write("rowgain/good/rowgain.txt", ["vpd", "vpd", "z0", "z15"],
      [vpd, vpd, 2.5 - 1.0 * vpd, 2.4 - 0.98 * vpd])
write("rowgain/no_column/rowgain.txt", ["vpd", "vpd", "z0", "z14"],
      [vpd, vpd, 2.5 - 1.0 * vpd, 2.4 - 0.98 * vpd])

# fpn
gains = np.where(np.arange(16) % 2 == 0, 1.02, 0.98)
names = ["vpd", "vpd"] + [f"z{k}" for k in range(16)]
write("fpn/good/fpn.txt", names, [vpd, vpd] + [0.3 + g * vpd for g in gains])
write("fpn/no_column/fpn.txt", [n if n != "z7" else "z17" for n in names],
      [vpd, vpd] + [0.3 + g * vpd for g in gains])

# settle
t = np.arange(0, 20e-6 + 1e-12, 25e-9)
v = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / 300e-9))
v = np.where(t < 12e-6, v, v - 0.5 * (1 - np.exp(-(t - 12e-6) / 200e-9)))
write("settle/good/settle.txt", ["time", "v(outs)"], [t, v])
write("settle/good/settle_edges.txt", ["index", "edge", "end"], [[0.0, 1.0], [2e-6, 12e-6], [10e-6, 20e-6]])
write("settle/no_edges/settle.txt", ["time", "v(outs)"], [t[:5], v[:5]])

# loop
f = np.logspace(0, 9, 9 * 20 + 1)
s = 2j * np.pi * f
one = 1000 / (1 + s / (2 * np.pi * 1e3))
two = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)))
write("loop/good/loop.txt", ["frequency", "tre", "tim"], [f, one.real, one.imag])
write("loop/good/loop_plain.txt", ["frequency", "tre", "tim"], [f, two.real, two.imag])
write("loop/no_plain/loop.txt", ["frequency", "tre", "tim"], [f, one.real, one.imag])
low = 0.5 / (1 + s / (2 * np.pi * 1e3))
write("loop/no_crossing/loop.txt", ["frequency", "tre", "tim"], [f, one.real, one.imag])
write("loop/no_crossing/loop_plain.txt", ["frequency", "tre", "tim"], [f, low.real, low.imag])

# noise
white = np.full_like(f, 1e-16)
lorentz = 1e-12 / (1 + (f / 1e5) ** 2)
write("noise/good/noise_track.txt", ["frequency", "psd"], [f, white])
write("noise/good/noise_window.txt", ["frequency", "psd"], [f, lorentz])
write("noise/good/noise_params.txt", ["index", "gain", "dt", "tw", "share"], [[0.0], [0.8], [1e-6], [2e-6], [0.5]])
write("noise/no_params/noise_track.txt", ["frequency", "psd"], [f, white])
write("noise/no_params/noise_window.txt", ["frequency", "psd"], [f, lorentz])

# supply
t = np.arange(0, 5e-6 + 1e-12, 0.1e-6)
settle = np.exp(-t / 0.3e-6)
write("supply/good/supply.txt", ["time", "i(vdda)", "i(vddl)", "i(vvref)"],
      [t, -100e-6 * (1 + settle), -20e-6 * (1 - settle), 5e-6 + 0 * t])
(ROOT / "supply/empty").mkdir(parents=True, exist_ok=True)
(ROOT / "supply/empty/supply.txt").write_text("")

# readout
names = ["index", "row", "cds", "planned"]
write("readout/good/readout.txt", names, [[0.0, 1.0], [0.0, 15.0], [0.5, 0.501], [0.5, 0.5]])
write("readout/low_row/readout.txt", names, [[0.0, 1.0], [0.0, 15.0], [0.5, 0.2], [0.5, 0.5]])
write("readout/three_rows/readout.txt", names, [[0.0, 1.0, 2.0], [0.0, 7.0, 15.0], [0.5, 0.5, 0.5], [0.5, 0.5, 0.5]])

# settle, faster step first
t = np.arange(0, 20e-6 + 1e-12, 25e-9)
v = np.where(t < 2e-6, 0.0, 1 - np.exp(-(t - 2e-6) / 200e-9))
v = np.where(t < 12e-6, v, v - 0.5 * (1 - np.exp(-(t - 12e-6) / 300e-9)))
write("settle/fast_first/settle.txt", ["time", "v(outs)"], [t, v])
write("settle/fast_first/settle_edges.txt", ["index", "edge", "end"], [[0.0, 1.0], [2e-6, 12e-6], [10e-6, 20e-6]])

# readout, failing row first and a negative result
names = ["index", "row", "cds", "planned"]
write("readout/low_first/readout.txt", names, [[0.0, 1.0], [0.0, 15.0], [0.2, 0.5], [0.5, 0.5]])
write("readout/negative/readout.txt", names, [[0.0, 1.0], [0.0, 15.0], [-0.01, 0.5], [0.5, 0.5]])
