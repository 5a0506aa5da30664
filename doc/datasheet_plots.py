import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.linearity import line_fit
from measure.loop import loop_figures
from measure.noise import GROUP_NAMES, conveyor_names, group_power, read_raw
from measure.table import MeasureError, read_table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
OUT = Path(__file__).resolve().parent
SIZE = (6.4, 3.4)

# Run as python3 doc/datasheet_plots.py RUN, with RUN the column's sign-off folder (build/signoff/column).


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / f"datasheet_{name}.png", dpi=100)
    plt.close(figure)


def transfer(spec):
    figure, (curve, deviation) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        for row, style in ((0, "-"), (15, "--")):
            table = read_table(spec / "linearity" / f"{corner}_row_{row}" / "linearity.txt", min_rows=3)
            gate = table.column("vpd")
            cds = table.column("cds")
            above = gate - gate.min()
            gain, offset = line_fit(gate, cds)
            curve.plot(above, 1e3 * cds, style, label=f"{corner} row {row}")
            deviation.plot(above, 100 * (cds - gain * gate - offset) / (abs(gain) * np.ptp(gate)), style)
    curve.set(xlabel="gate above the window's bottom (V)", ylabel="OUTR - OUTS (mV)", title="Transfer curve")
    deviation.set(xlabel="gate above the window's bottom (V)", ylabel="% of full scale",
                  title="Deviation from the best-fit line")
    curve.legend(fontsize=6)
    for axes in (curve, deviation):
        axes.grid(alpha=0.3)
    save(figure, "transfer")


def settling(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = read_table(spec / "settle" / corner / "settle.txt", min_rows=3)
        edges = read_table(spec / "settle" / corner / "settle_edges.txt")
        time = record.scale
        outs = record.column("v(outs)")
        edge = edges.column("edge")[0]
        shown = (time >= edge - 0.5e-6) & (time <= edge + 3e-6)
        axes.plot(1e6 * (time[shown] - edge), outs[shown], label=corner)
    axes.axvline(2.0, color="k", lw=0.8, ls=":")
    axes.set(xlabel="time from SEL (us)", ylabel="OUTS tracking (V)",
             title="Row 0 at the bottom of the window to row 15 at the top")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "settling")


def noise(spec, case="ss_hot_gate_1"):
    folder = spec / "noise" / case
    params = read_table(folder / "noise_params.txt")
    gain = params.column("gain")[0]
    raw = folder / "noise_spectra.bin"
    names, data = read_raw(raw if raw.is_file() else folder / "noise_devices.raw")
    frequency = data[:, names.index("frequency")]
    power = group_power(names, data, conveyor_names(folder / "cells.spice"))

    figure, axes = plt.subplots(figsize=SIZE)
    total = data[:, names.index("onoise_spectrum")]
    axes.loglog(frequency, 1e9 * total / gain, "k", lw=1.5, label="total")
    for group in GROUP_NAMES:
        if np.max(power[group]) > 0:
            axes.loglog(frequency, 1e9 * np.sqrt(power[group]) / gain, lw=0.9, label=group)
    axes.set(xlabel="frequency (Hz)", ylabel="gate-referred (nV/rtHz)", ylim=(1, None),
             title=f"Noise density at the tracking sample, {case.replace('_gate_', ', gate ')}")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, "noise")


def loop(spec, row=15):
    figure, (magnitude, phase) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        for gate, style in (("0", "-"), ("1", "--")):
            table = read_table(spec / "loop" / f"{corner}_gate_{gate}_row_{row}" / "loop.txt", min_rows=2)
            frequency = table.scale
            gain = table.column("tre") + 1j * table.column("tim")
            _, margin, _ = loop_figures(frequency, gain)
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=f"{corner} gate {gate}")
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style,
                           label=f"{corner} gate {gate}, {margin:.0f} deg")
    magnitude.axhline(0, color="k", lw=0.8)
    magnitude.set(xlabel="frequency (Hz)", ylabel="dB", title=f"Drain loop gain, row {row}")
    phase.set(xlabel="frequency (Hz)", ylabel="degrees", title="Phase")
    phase.legend(fontsize=5)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3, which="both")
    save(figure, "loop")


def power_up(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        record = read_table(spec / "readout" / corner / "readout_x.txt", min_rows=3)
        time = record.scale
        shown = time <= 10e-6
        axes.plot(1e6 * time[shown], record.column("x")[shown], label=corner)
    axes.set(xlabel="time (us), supplies rising from 0 to 1 us", ylabel="X (V)",
             title="Power-up, conveyor X node")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "power_up")


def main():
    if len(sys.argv) != 2:
        raise MeasureError("usage: python3 doc/datasheet_plots.py RUN (the column's sign-off folder)")
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec} is not a sign-off run's spec folder")
    for plot in (transfer, settling, noise, loop, power_up):
        plot(spec)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)
