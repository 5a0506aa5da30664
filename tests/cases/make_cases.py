import difflib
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


def write_raw(path, names, columns):
    """An ngspice binary rawfile of real vectors, as `write` leaves it."""
    path = ROOT / path
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Title: case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = np.column_stack([np.asarray(column, dtype="<f8") for column in columns])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())
    return path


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
lorentz = 1e-14 / (1 + (f / 1e7) ** 2)
write("noise/good/noise_track.txt", ["frequency", "psd"], [f, white])
write("noise/good/noise_window.txt", ["frequency", "psd"], [f, lorentz])
write("noise/good/noise_params.txt", ["index", "gain", "dt", "tw", "c_held", "c_tied"],
      [[0.0], [0.8], [1e-6], [50e-9], [1e-13], [4e-13]])
write("noise/no_params/noise_track.txt", ["frequency", "psd"], [f, white])
write("noise/no_params/noise_window.txt", ["frequency", "psd"], [f, lorentz])

# Device spectra in V/rtHz. The MRD's part repeats its total, so counting parts would break the sum.
level = 1e-8
devices = {
    "onoise_n.xdut.xarray.xp15.xmrd.nsg13_hv_nmos": level,
    "onoise_n.xdut.xarray.xp15.xmrd.nsg13_hv_nmos_idid": level,
    "onoise_n.xdut.xconv.xmoutput.nsg13_hv_pmos": 2 * level,
    "onoise_n.xdut.xconv.xminput_cascode.nsg13_hv_pmos": 0.0,
    "onoise_n.xdut.xconv.xmfollower.nsg13_hv_nmos": 3 * level,
    "onoise_n.xdut.xconv.xm7.nsg13_hv_pmos": 0.5 * level,
    "onoise_n.xdut.xsamp.xrz.nr1": 0.25 * level,
    "onoise_rvcm": 0.1 * level,
    "onoise_rvref": 0.4 * level,
    "onoise_rnoise_irefc": 0.2 * level,
    "onoise_rrst0": 0.05 * level,
}
totals = [value for name, value in devices.items() if not name.endswith("_idid")]
spectrum = np.full_like(f, np.sqrt(sum(value ** 2 for value in totals)))
names = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(devices)
columns = [f, spectrum / 0.8, spectrum] + [np.full_like(f, value) for value in devices.values()]
for folder in ["good", "no_params"]:
    write_raw(f"noise/{folder}/noise_spectra.bin", names, columns)
write_raw("noise/sum_mismatch/noise_spectra.bin", names, [f, spectrum / 0.8, 1.5 * spectrum] + columns[3:])
good = (ROOT / "noise/good/noise_spectra.bin").read_bytes()
(ROOT / "noise/truncated/noise_spectra.bin").parent.mkdir(parents=True, exist_ok=True)
(ROOT / "noise/truncated/noise_spectra.bin").write_bytes(good[:-100])
(ROOT / "noise/no_devices").mkdir(parents=True, exist_ok=True)

# Netlists as the run folder holds them. The simulated conveyor has only a dummy, which stays in the
# conveyor group whatever the schematic holds.
simulated = """.subckt conveyor Y X Z IREF VDDA VSS
X7 VDDA VDDA VDDA VDDA sg13_hv_pmos w=12.5u l=2u
.ends conveyor
"""
(ROOT / "noise/good/cells.spice").write_text(simulated)
for name in ["noise_track.txt", "noise_window.txt", "noise_params.txt", "cells.spice"]:
    for folder in ["sum_mismatch", "truncated", "no_devices"]:
        (ROOT / f"noise/{folder}/{name}").write_bytes((ROOT / f"noise/good/{name}").read_bytes())
write("noise/share_inverted/noise_params.txt", ["index", "gain", "dt", "tw", "c_held", "c_tied"],
      [[0.0], [0.8], [1e-6], [50e-9], [4e-13], [1e-13]])
for name in ["noise_track.txt", "noise_window.txt", "noise_spectra.bin", "cells.spice"]:
    (ROOT / f"noise/share_inverted/{name}").write_bytes((ROOT / f"noise/good/{name}").read_bytes())

# A window spectrum with one value garbled, and spectra that start above the low band's top
(ROOT / "noise/garbled_window").mkdir(parents=True, exist_ok=True)
text = (ROOT / "noise/good/noise_window.txt").read_text().splitlines()
text[5] = text[5].replace("e-", "e_", 1)
(ROOT / "noise/garbled_window/noise_window.txt").write_text("\n".join(text) + "\n")
high = np.logspace(4.5, 9, 91)
write("noise/high_start/noise_track.txt", ["frequency", "psd"], [high, np.full_like(high, 1e-16)])
write("noise/high_start/noise_window.txt", ["frequency", "psd"], [high, 1e-14 / (1 + (high / 1e7) ** 2)])
names_high = ["frequency", "inoise_spectrum", "onoise_spectrum"] + list(devices)
columns_high = [high, np.full_like(high, spectrum[0] / 0.8), np.full_like(high, spectrum[0])]
columns_high += [np.full_like(high, value) for value in devices.values()]
write_raw("noise/high_start/noise_spectra.bin", names_high, columns_high)
for name in ["noise_track.txt", "noise_params.txt", "noise_spectra.bin", "cells.spice"]:
    (ROOT / f"noise/garbled_window/{name}").write_bytes((ROOT / f"noise/good/{name}").read_bytes())
for name in ["noise_params.txt", "cells.spice"]:
    (ROOT / f"noise/high_start/{name}").write_bytes((ROOT / f"noise/good/{name}").read_bytes())

# An extracted conveyor against its schematic: two fingers of one device with drain and source
# swapped, a resistor with its ends swapped, a dummy, a device that the schematic lacks, comments
# and a continued line.
(ROOT / "noise/extracted").mkdir(parents=True, exist_ok=True)
(ROOT / "noise/extracted/schematic.spice").write_text("""* conveyor as drawn
.subckt conveyor Y X Z IREF VDDA VSS
XMoutput tap_out mirror VDDA VDDA sg13_hv_pmos w=18u l=6u ng=1 ; comment with tap_in mirror
XMoutput_cascode Z cascode tap_out VDDA sg13_hv_pmos w=50u l=2u ng=1
XRiso xf X VSS rppd w=2u l=5.5u b=0
.ends conveyor
""")
(ROOT / "noise/extracted/cells.spice").write_text(""".subckt amplifier A B
X0 A B VSS VSS sg13_hv_nmos w=1u l=1u
.ends amplifier
.subckt conveyor Y X Z IREF VDDA VSS
X0 X xf VSS rppd l=5.5u w=2u b=0
X1 tap_out mirror VDDA VDDA sg13_hv_pmos w=9u l=6u
X2 VDDA mirror tap_out
+ VDDA sg13_hv_pmos w=9u l=6u
X3 VDDA VDDA VDDA VDDA sg13_hv_pmos w=9u l=6u
X4 tap_out cascode Z VDDA sg13_hv_pmos w=12.5u l=2u
X5 drive Y xf VSS sg13_hv_nmos w=8u l=3u
Cw0 IREF VSS 1e-13
.ends conveyor
""")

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

# readout power-up record, X settling from 0.9 V with a 0.5 us time constant
t = np.arange(0, 9e-6 + 1e-12, 20e-9)
x = np.where(t < 1e-6, 0.4 * t / 1e-6, 0.4 + 0.5 * np.exp(-(t - 1e-6) / 0.5e-6))
for case in ["good", "low_row", "three_rows", "low_first", "negative", "no_record", "garbled_record"]:
    write(f"readout/{case}/readout_power.txt", ["index", "supply", "command"], [[0.0], [1e-6], [8e-6]])
    if case != "no_record":
        write(f"readout/{case}/readout_x.txt", ["time", "x"], [t, x])
write("readout/no_record/readout.txt", names, [[0.0, 1.0], [0.0, 15.0], [0.5, 0.501], [0.5, 0.5]])
write("readout/garbled_record/readout.txt", names, [[0.0, 1.0], [0.0, 15.0], [0.5, 0.501], [0.5, 0.5]])
text = (ROOT / "readout/garbled_record/readout_x.txt").read_text().splitlines()
text[100] = text[100].replace("e-0", "e-O", 1)
(ROOT / "readout/garbled_record/readout_x.txt").write_text("\n".join(text) + "\n")

# first read, the read after a reset command 100 mV low, then the other way round
names = ["index", "read", "cds", "planned", "full_scale"]
write("first_read/good/first_read.txt", names, [[0.0, 1.0], [1.0, 2.0], [0.4, 0.5], [0.5, 0.5], [0.8, 0.8]])
write("first_read/second_low/first_read.txt", names, [[0.0, 1.0], [1.0, 2.0], [0.5, 0.4], [0.5, 0.5], [0.8, 0.8]])
write("first_read/failed_read/first_read.txt", names, [[0.0, 1.0], [1.0, 2.0], [0.5, 0.01], [0.5, 0.5], [0.8, 0.8]])
write("first_read/swapped/first_read.txt", names, [[0.0, 1.0], [2.0, 1.0], [0.4, 0.5], [0.5, 0.5], [0.8, 0.8]])
write("first_read/no_full_scale/first_read.txt", names[:4], [[0.0, 1.0], [1.0, 2.0], [0.4, 0.5], [0.5, 0.5]])
write("first_read/zero_full_scale/first_read.txt", names, [[0.0, 1.0], [1.0, 2.0], [0.4, 0.5], [0.5, 0.5], [0.0, 0.0]])
text = (ROOT / "first_read/good/first_read.txt").read_text().splitlines()
text[2] = text[2].replace("e-01", "e-0l", 1)
(ROOT / "first_read/garbled").mkdir(exist_ok=True)
(ROOT / "first_read/garbled/first_read.txt").write_text("\n".join(text) + "\n")
write("first_read/missing/readout.txt", ["index", "row", "cds", "planned"],
      [[0.0, 1.0], [0.0, 15.0], [0.5, 0.501], [0.5, 0.5]])

# follower, Middlebrook's two runs on a driver of gain A behind 1 Mohm into a 1 pF gate, ngspice's signs
f = np.logspace(3, 10, 7 * 20 + 1)
s = 2j * np.pi * f
gain = 1000 / (1 + s / (2 * np.pi * 1e3))
zo, zi = 1e6, 1 / (s * 1e-12)
gate = 1 / (1 + gain + zo / zi)
drive = gate - 1
into_gate = 1 / (1 / zi + (1 + gain) / zo) / zi
voltage_names = ["frequency", "drive_re", "drive_im", "loop_re", "loop_im"]
voltage_columns = [f, drive.real, drive.imag, gate.real, gate.imag]
current_names = ["frequency", "source_re", "source_im"]
current_columns = [f, -into_gate.real, -into_gate.imag]
write("follower/good/follower_voltage.txt", voltage_names, voltage_columns)
write("follower/good/follower_current.txt", current_names, current_columns)
write("follower/no_current/follower_voltage.txt", voltage_names, voltage_columns)
write("follower/garbled/follower_voltage.txt", voltage_names, voltage_columns)
write("follower/garbled/follower_current.txt", current_names, current_columns)
text = (ROOT / "follower/garbled/follower_current.txt").read_text().splitlines()
text[40] = text[40].replace("e-", "e_", 1)
(ROOT / "follower/garbled/follower_current.txt").write_text("\n".join(text) + "\n")
write("follower/other_axis/follower_voltage.txt", voltage_names, voltage_columns)
write("follower/other_axis/follower_current.txt", current_names, [2 * f] + current_columns[1:])

# follower netlists: schematic with comments and a continuation, extracted with two shunt fingers
netlists = {
    "schematic": """* The cells of bench follower
.subckt conveyor Y X Z IREF VDDA VSS
XMsink X IREF VSS VSS sg13_hv_nmos w=8u l=12u ; X bias sink
XMpsource drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u
XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u ng=1
XMshunt X drive mirror mirror sg13_hv_pmos
+ w=10u l=0.4u ng=1
XMinput mirror mirror VDDA VDDA sg13_hv_pmos w=18u l=6u
XCdrive drive VSS cparasitic c=3f
.ends conveyor

.subckt amplifier INP OUT drive VSS
XMspare OUT drive VSS VSS sg13_hv_nmos w=1u l=1u
.ends amplifier
""",
    "extracted": """.subckt conveyor Y X Z IREF VDDA VSS
X0 X IREF VSS VSS sg13_hv_nmos w=8u l=12u
X1 drive Y X VSS sg13_hv_nmos w=4u l=3u
X2 X drive mirror mirror sg13_hv_pmos w=5u l=0.4u
X3 drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u
X4 mirror drive X mirror sg13_hv_pmos w=5u l=0.4u
C0 drive VSS 1.2f
C1 x_1 drive 0.3f
.ends
""",
    "no_gate": """.subckt conveyor Y X Z IREF VDDA VSS
XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u
XMshunt X bias mirror mirror sg13_hv_pmos w=10u l=0.4u
.ends conveyor
""",
    "short_mos": """.subckt conveyor Y X Z IREF VDDA VSS
XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u
XMshunt X drive mirror sg13_hv_pmos w=10u l=0.4u
.ends conveyor
""",
    "no_ends": """.subckt conveyor Y X Z IREF VDDA VSS
XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u
XMshunt X drive mirror mirror sg13_hv_pmos w=10u l=0.4u
.subckt amplifier INP OUT VSS
.ends amplifier
""",
    "no_conveyor": """.subckt amplifier INP OUT drive VSS
XMspare OUT drive VSS VSS sg13_hv_nmos w=1u l=1u
.ends amplifier
""",
}
(ROOT / "follower/netlists").mkdir(parents=True, exist_ok=True)
for name, text in netlists.items():
    (ROOT / f"follower/netlists/{name}.spice").write_text(text)

# mrd, curves of the device equation from known parameters, the window placed from a V_T of 0.68 V
mrd_params = dict(VT=0.6, BETA=16e-6, N=1.36, THETA=-0.28, THETA2=0.11, M=4.0)
mrd_vt = 0.68


def mrd_current(gate, drain):
    overdrive = gate - mrd_params["VT"]
    saturation = overdrive / mrd_params["N"]
    effective = drain / (1 + (drain / saturation) ** mrd_params["M"]) ** (1 / mrd_params["M"])
    mobility = 1 + mrd_params["THETA"] * overdrive + mrd_params["THETA2"] * overdrive ** 2
    return mrd_params["BETA"] * (overdrive - mrd_params["N"] * effective / 2) * effective / mobility


gate, drain = [grid.ravel() for grid in np.meshgrid(mrd_vt + 0.42 + 0.01 * np.arange(111),
                                                    [0.30, 0.35, 0.40, 0.45, 1.30])]
current = mrd_current(gate, drain)
names = ["v-sweep", "gate", "drain", "current", "vt"]
columns = [gate, gate, drain, current, np.full_like(gate, mrd_vt)]
output_drain, output_gate = [grid.ravel() for grid in np.meshgrid(0.1 * np.arange(16),
                                                                  mrd_vt + np.array([0.47, 0.72, 0.97, 1.22, 1.47]))]
output_names = ["v-sweep", "gate", "drain", "current"]
output_columns = [output_drain, output_gate, output_drain, mrd_current(output_gate, output_drain)]
for case in ["good", "garbled", "no_saturated"]:
    write(f"mrd/{case}/mrd_output.txt", output_names, output_columns)
write("mrd/good/mrd.txt", names, columns)
write("mrd/no_output/mrd.txt", names, columns)
saturated = drain > 1
write("mrd/no_saturated/mrd.txt", names, [column[~saturated] for column in columns])
text = (ROOT / "mrd/good/mrd.txt").read_text().splitlines()
text[200] = text[200].replace("e-0", "e-O", 1)
(ROOT / "mrd/garbled/mrd.txt").write_text("\n".join(text) + "\n")

# mrd, one corner's recorded tables, then the same with no command line and with a garbled value
command = "# make design-note: signoff sim bench/device.toml mrd_region --corner tt (test case)"
record = [command, "gate drain current vt"]
record += [f"{g:.5f} {d:.3f} {i:.6e} {mrd_vt:.5f}" for g, d, i in zip(gate, drain, current)]
(ROOT / "mrd/record").mkdir(parents=True, exist_ok=True)
(ROOT / "mrd/record/tt_transfer.txt").write_text("\n".join(record) + "\n")
output_record = [command, "gate drain current"]
output_record += [f"{g:.5f} {d:.3f} {i:.6e}" for g, d, i in zip(output_gate, output_drain, output_columns[3])]
(ROOT / "mrd/record/tt_output.txt").write_text("\n".join(output_record) + "\n")
(ROOT / "mrd/record/no_command.txt").write_text("\n".join(record[1:]) + "\n")
(ROOT / "mrd/record/garbled.txt").write_text("\n".join(record[:9] + [record[9].replace("e-0", "e-O")] + record[10:]) + "\n")


# flow, the files that flow/run.py reads from a finished run
def write_flow(case, slack=None, antenna=0, routing=0, markers=0, check_setup="", lines=None, electrical=(0, 0, 0)):
    folder = ROOT / "flow" / case
    (folder / "timing").mkdir(parents=True, exist_ok=True)
    if lines is None:
        lines = [f"{check} {corner} {value}" for (check, corner), value in slack.items()]
        lines.append(f"antenna_nets {antenna}")
    (folder / "timing/figures.txt").write_text("\n".join(lines) + "\n")
    (folder / "timing/check_setup.txt").write_text(check_setup)
    route = folder / "logs/ihp-sg13g2/sequencer/base/5_2_route.json"
    route.parent.mkdir(parents=True, exist_ok=True)
    route.write_text('{\n  "detailedroute__route__drc_errors__iter:0": 40,\n'
                     f'  "detailedroute__route__drc_errors": {routing}\n}}\n')
    slew, cap, fanout = electrical
    (route.parent / "6_report.json").write_text(
        '{\n  "finish__timing__drv__max_slew_limit": 0.78,\n'
        f'  "finish__timing__drv__max_slew": {slew},\n  "finish__timing__drv__max_cap": {cap},\n'
        f'  "finish__timing__drv__max_fanout_limit": 8,\n  "finish__timing__drv__max_fanout": {fanout}\n}}\n')
    item = ("  <item><tags/><category>'M1.b'</category><cell>sequencer</cell><visited>false</visited>"
            "<multiplicity>1</multiplicity><values><value>box: (1,1;1.2,1.4)</value></values></item>\n")
    (folder / "drc.lyrdb").write_text(
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <top-cell>sequencer</top-cell>\n'
        f" <items>\n{item * markers} </items>\n</report-database>\n")


clean = {("setup", "slow"): 27.15, ("hold", "slow"): 0.37, ("setup", "fast"): 28.68, ("hold", "fast"): 0.13}
swapped = {("setup", "slow"): 30.5, ("hold", "slow"): -0.05, ("setup", "fast"): 12.25, ("hold", "fast"): 0.2}
write_flow("clean", clean)
write_flow("violations", swapped, antenna=2, routing=3, markers=5, electrical=(0, 0, 1))
write_flow("no_corner", {key: value for key, value in clean.items() if key != ("hold", "fast")})
write_flow("no_path", {**clean, ("setup", "fast"): 1e30})
write_flow("garbled", lines=["setup slow 27.15", "hold slow 0.37", "setup fast 28.6B", "hold fast 0.13",
                             "antenna_nets 0"])
write_flow("unconstrained", clean, check_setup="Warning: There are 47 unconstrained endpoints.\n")
write_flow("no_route_count", clean)
(ROOT / "flow/no_route_count/logs/ihp-sg13g2/sequencer/base/5_2_route.json").write_text('{"flow__errors__count": 0}\n')
write_flow("cut_drc", clean)
(ROOT / "flow/cut_drc/drc.lyrdb").write_text('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <items>\n')
write_flow("repeated", lines=["setup slow 1.0", "hold slow 0.1", "setup fast 2.0", "hold fast 0.2", "setup slow 3.0",
                              "antenna_nets 0"])
write_flow("unknown_corner", lines=["setup slow 1.0", "hold slow 0.1", "setup typical 2.0", "hold fast 0.2",
                                    "antenna_nets 0"])
write_flow("no_antenna", lines=["setup slow 1.0", "hold slow 0.1", "setup fast 2.0", "hold fast 0.2"])
write_flow("other_cell", clean)
(ROOT / "flow/other_cell/drc.lyrdb").write_text(
    (ROOT / "flow/clean/drc.lyrdb").read_text().replace(">sequencer<", ">gcd<"))
write_flow("route_text", clean)
(ROOT / "flow/route_text/logs/ihp-sg13g2/sequencer/base/5_2_route.json").write_text(
    '{"detailedroute__route__drc_errors": "0"}\n')
write_flow("no_fanout_count", clean)
(ROOT / "flow/no_fanout_count/logs/ihp-sg13g2/sequencer/base/6_report.json").write_text(
    '{"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0}\n')
(ROOT / "flow/failing_flow").mkdir(parents=True, exist_ok=True)
(ROOT / "flow/failing_flow/Makefile").write_text("all:\n\t@echo global routing overflow; exit 2\n")


# logic
def write_bench(case, body):
    path = ROOT / "logic" / case / "bench.sv"
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = "".join(f"        {line}\n" for line in body)
    path.write_text(f"module bench;\n    initial begin\n{lines}        $finish;\n    end\nendmodule\n")


write_bench("good", ['$display("read of row 3 passed");', '$display("failures = 2");', '$display("reads = 40");'])
write_bench("garbled", ['$display("failures = 2O");', '$display("reads = 40");'])
write_bench("twice", ['$display("failures = 2");', '$display("reads = 40");', '$display("failures = 0");'])
write_bench("no_figure", ['$display("reads = 40");'])
write_bench("fatal", ['$display("failures = 0");', '$display("reads = 40");', '$fatal(1, "bench ran past its clock count");'])
(ROOT / "logic/syntax").mkdir(parents=True, exist_ok=True)
(ROOT / "logic/syntax/bench.sv").write_text('module bench;\n    initial $display("failures = 0")\nendmodule\n')

# The reset test must find out_row unknown when its reset is left out
source = (ROOT.parents[1] / "rtl/sequencer.sv").read_text().splitlines(keepends=True)
broken = [line for line in source if line.split() != ["out_row", "<=", "'0;"]]
assert len(broken) == len(source) - 1
(ROOT / "logic/uninitialised.patch").write_text(
    "Deliberate test bug: a test applies it to a copy of the sequencer, never to the product.\n"
    "out_row is left out of the reset, so the reset test must find its four bits unknown.\n\n"
    + "".join(difflib.unified_diff(source, broken, "a/rtl/sequencer.sv", "b/rtl/sequencer.sv")))


# nondestructive read, four resets and three cycles under steady light of 0.08 V/us, through a
# transfer curve that bends, OUTS = 0.2 + 0.6 g - 0.1 (g - 2)^2, swept every 0.6 mV
def transfer(gate):
    return 0.2 + 0.6 * gate - 0.1 * (gate - 2.0) ** 2


SWEEP = np.linspace(1.0, 2.2, 2001)


def ndr_cycles(levels, waits, mode_errors, rate=0.08e6):
    columns = {name: [] for name in ["reset_v", "first_v", "second_v", "signal_v", "reset_sample_v",
                                     "next_reset_v", "first_out", "second_out", "signal_out", "cds",
                                     "t_reset_end", "t_first", "t_second", "t_signal", "t_reset_sample",
                                     "t_next_reset_end"]}
    start = 3e-6
    for cycle, (wait, error) in enumerate(zip(waits, mode_errors)):
        level, next_level = levels[cycle], levels[cycle + 1]
        times = {"t_reset_end": start, "t_first": start + 2.4e-6, "t_second": start + 2.4e-6 + wait}
        times["t_signal"] = times["t_second"] + 2.45e-6
        times["t_next_reset_end"] = times["t_signal"] + 0.6e-6
        times["t_reset_sample"] = times["t_next_reset_end"] + 2.2e-6
        first = level - rate * (times["t_first"] - start)
        second = level - rate * (times["t_second"] - start)
        signal = level - rate * (times["t_signal"] - start)
        reset_sample = next_level - rate * (times["t_reset_sample"] - times["t_next_reset_end"])
        values = dict(times, reset_v=level, first_v=first, second_v=second, signal_v=signal,
                      reset_sample_v=reset_sample, next_reset_v=next_level,
                      first_out=transfer(first + error), second_out=transfer(second),
                      signal_out=transfer(signal), cds=transfer(reset_sample) - transfer(signal))
        for name, value in values.items():
            columns[name].append(value)
        start = times["t_next_reset_end"]
    return list(columns), list(columns.values())


def write_ndr(case, names, columns, sweep=SWEEP, curve=None):
    write(f"nondestructive/{case}/ndr.txt", ["index"] + names, [np.arange(len(columns[0]), dtype=float)] + columns)
    write(f"nondestructive/{case}/transfer.txt", ["v-sweep", "gate", "out"],
          [sweep, sweep, transfer(sweep) if curve is None else curve])


LEVELS = 2.15 + np.array([0.0, 3e-3, -2e-3, 4e-3])
WAITS = [3.125e-6, 4.5e-6, 6e-6]
for case, levels, waits, errors in [
        ("good", LEVELS, WAITS, [2e-3, 2e-3, 2e-3]),
        ("exact", LEVELS, WAITS, [0.0, 0.0, 0.0]),
        ("worst_first", LEVELS, WAITS, [3e-3, -1e-3, 0.5e-3]),
        ("worst_last", LEVELS, WAITS, [0.5e-3, -1e-3, -3e-3]),
        ("follows", LEVELS, WAITS, list(0.25 * (LEVELS[:3] - 2.15))),
        ("two_cycles", LEVELS[:3], WAITS[:2], [2e-3, 2e-3]),
        ("no_spread", 2.15 + np.array([0.0, 0.3e-3, 0.0, 0.3e-3]), WAITS, [2e-3, 2e-3, 2e-3])]:
    write_ndr(case, *ndr_cycles(levels, waits, errors))
names, columns = ndr_cycles(LEVELS, WAITS, [2e-3, 2e-3, 2e-3])
write_ndr("no_column", names[:7] + names[8:], columns[:7] + columns[8:])
write_ndr("short_curve", names, columns, sweep=np.linspace(1.0, 1.9, 901))
curve = transfer(SWEEP)
curve[1000] = curve[999]
write_ndr("flat_curve", names, columns, curve=curve)
write_ndr("garbled", names, columns)
text = (ROOT / "nondestructive/garbled/ndr.txt").read_text().splitlines()
text[2] = text[2].replace("e+00", "e+0O", 1)
(ROOT / "nondestructive/garbled/ndr.txt").write_text("\n".join(text) + "\n")
write("nondestructive/missing/transfer.txt", ["v-sweep", "gate", "out"], [SWEEP, SWEEP, transfer(SWEEP)])
write("nondestructive/no_transfer/ndr.txt", ["index"] + names, [np.arange(3.0)] + columns)

# mode noise record: two corners' logs, then one figure missing, one repeated and one garbled
reset_log = "Circuit: case\nvt_mrd_v = 0.68\npd_v = 2.15\nreset_sample_uv = {sample}\nreset_vrst_uv = 100\n" \
            "reset_pair_uv = {pair}\nreset_vrst_pair_uv = 141.4\npd_read_v = 2.15\nvrst_coupling = 0.003\n"
noise_log = "noise_uv = {read}\nnoise_cds_uv = 290\nnoise_single_uv = 210\nnoise_frame_uv = 300\n" \
            "noise_frame_1ms_uv = 295\nnoise_frame_low_uv = 80\nnoise_frame_n4_uv = 160\nnoise_cds_low_uv = 3\n"
mode = ROOT / "mode_noise"
for folder, corner, read, pair in [("good", "tt", 300, 400), ("good", "ss_hot", 500, 1200)]:
    (mode / folder / "reset" / corner).mkdir(parents=True, exist_ok=True)
    (mode / folder / "noise" / f"{corner}_gate_1.0").mkdir(parents=True, exist_ok=True)
    (mode / folder / "reset" / corner / "run.log").write_text(reset_log.format(sample=pair / 2 ** 0.5, pair=pair))
    (mode / folder / "noise" / f"{corner}_gate_1.0" / "post.log").write_text(noise_log.format(read=read))
good_reset = (mode / "good/reset/tt/run.log").read_text()
good_noise = (mode / "good/noise/tt_gate_1.0/post.log").read_text()
broken = {
    "no_figure": (good_reset.replace("reset_pair_uv = 400\n", ""), good_noise),
    "repeated": (good_reset, good_noise + "noise_frame_uv = 310\n"),
    "garbled": (good_reset, good_noise.replace("noise_frame_low_uv = 80", "noise_frame_low_uv = 8O")),
}
for folder, (reset_text, noise_text) in broken.items():
    (mode / folder / "reset" / "tt").mkdir(parents=True, exist_ok=True)
    (mode / folder / "noise" / "tt_gate_1.0").mkdir(parents=True, exist_ok=True)
    (mode / folder / "reset" / "tt" / "run.log").write_text(reset_text)
    (mode / folder / "noise" / "tt_gate_1.0" / "post.log").write_text(noise_text)
