import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import mrd
from measure.linearity import line_fit
from measure.table import MeasureError, run

COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
OUTPUT_GATES = (0.47, 0.72, 0.97, 1.22, 1.47)
PARAMETER_COLUMNS = ("VT", "BETA", "N", "THETA", "THETA2", "M")
FIGURE_COLUMNS = ("model_residual_pct", "edge_gate_above_vt_v", "id_top_ua", "gain_ua_per_v", "inl_400mv_pct",
                  "model_inl_pct", "edge_pct", "mobility_pct", "inl_400mv_start_420mv_pct",
                  "inl_400mv_start_520mv_pct", "id_top_1300mv_ua", "gain_1300mv_ua_per_v", "inl_1300mv_pct")


def load(folder):
    corners = {}
    for corner in mrd.CORNERS:
        transfer = mrd.read_record(folder / f"{corner}_transfer.txt")
        output = mrd.read_record(folder / f"{corner}_output.txt")
        figures, params = mrd.analyse(transfer)
        corners[corner] = {"transfer": transfer, "output": output, "vt": mrd.threshold(transfer),
                           "figures": figures, "params": params}
    return corners


def gain_spread_pct(data):
    """Spread of gain over drain voltage up to the held drain, in % of its mean."""
    drains = mrd.drains(data["transfer"])
    drains = drains[drains < mrd.HELD_DRAIN + mrd.TOLERANCE]
    if len(drains) < 2:
        raise MeasureError("gain spread: fewer than two drain voltages up to the held one")
    ratios = [line_fit(*mrd.curve(data["transfer"], drain, data["vt"], step=mrd.COARSE_STEP))[0] / drain
              for drain in drains]
    return 100 * np.ptp(ratios) / np.mean(ratios)


def write_parameters(folder, corners):
    names = ["corner", "vt_bench"] + list(PARAMETER_COLUMNS) + list(FIGURE_COLUMNS) + ["gain_over_drain_spread_pct"]
    lines = ["# make design-note: python3 doc/design_note_plot.py, fitted to this folder's recorded tables",
             " ".join(names)]
    for corner, data in corners.items():
        values = [data["vt"]] + [data["params"][name] for name in PARAMETER_COLUMNS]
        values += [data["figures"][name] for name in FIGURE_COLUMNS] + [gain_spread_pct(data)]
        lines.append(" ".join([corner] + [f"{value:.5g}" for value in values]))
    (folder / "parameters.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines[1:]))


def output_curve(table, gate):
    rows = np.abs(table.column("gate") - gate) < mrd.TOLERANCE
    order = np.argsort(table.column("drain")[rows])
    if np.count_nonzero(rows) < 10:
        raise MeasureError(f"{table.path.name}: no output curve at {gate:.5f} V of gate")
    return table.column("drain")[rows][order], table.column("current")[rows][order]


# REGION, TRANSFER AND GAIN
def plot_region(corners, path):
    figure, axes = plt.subplots(2, 2, figsize=(8, 6.2))
    typical = corners["tt"]
    vt = typical["vt"]
    params = typical["params"]

    # Output curves at tt, with the model's V_DSAT
    axis = axes[0, 0]
    for offset in OUTPUT_GATES:
        drain, current = output_curve(typical["output"], vt + offset)
        axis.plot(drain, 1e6 * current, color="black", linewidth=1)
        axis.annotate(f"V_T + {offset:.2f}", (drain[-1], 1e6 * current[-1]), fontsize=7,
                      ha="right", va="bottom")
    overdrive = vt + np.linspace(0.3, 1.5, 50) - params["VT"]
    saturation = overdrive / params["N"]
    locus = mrd.drain_current(params["VT"] + overdrive, saturation, params)
    axis.plot(saturation, 1e6 * locus, color="tab:orange", linestyle="--", label="V_DSAT of the fit")
    axis.axvline(mrd.HELD_DRAIN, color="tab:blue", linewidth=0.8, label="held drain 0.4 V")
    axis.axvline(mrd.SATURATED_DRAIN, color="tab:red", linewidth=0.8, label="original's 1.3 V")
    axis.set(xlabel="V_D (V)", ylabel="I_D (uA)", title="Output curves, tt", xlim=(0, 1.5))
    axis.legend(fontsize=7, loc="upper left")

    # Transfer over the window at both drains, tt
    axis = axes[0, 1]
    for drain, colour in ((mrd.HELD_DRAIN, "tab:blue"), (mrd.SATURATED_DRAIN, "tab:red")):
        gate, current = mrd.curve(typical["transfer"], drain, vt)
        gain, offset = line_fit(gate, current)
        axis.plot(gate - vt, 1e6 * current, color=colour, label=f"V_D = {drain:.1f} V")
        axis.plot(gate - vt, 1e6 * (gain * gate + offset), color=colour, linestyle=":", linewidth=0.8)
    axis.set(xlabel="V_G - V_T (V)", ylabel="I_D (uA)", title="Transfer over the window, tt (dotted: best-fit lines)")
    axis.legend(fontsize=7)

    # Deviation at both drains, every corner
    axis = axes[1, 0]
    for corner, data in corners.items():
        for drain, style in ((mrd.HELD_DRAIN, "-"), (mrd.SATURATED_DRAIN, "--")):
            gate, current = mrd.curve(data["transfer"], drain, data["vt"])
            gain, offset = line_fit(gate, current)
            deviation = 100 * (current - gain * gate - offset) / (abs(gain) * np.ptp(gate))
            label = corner if drain == mrd.HELD_DRAIN else None
            axis.plot(gate - data["vt"], deviation, color=COLOURS[corner], linestyle=style, linewidth=1,
                      label=label)
    axis.set(xlabel="V_G - V_T (V)", ylabel="deviation (% of full scale)",
             title="Deviation from the best-fit line (solid 0.4 V, dashed 1.3 V)")
    axis.legend(fontsize=7, ncol=2)

    # Gain against drain voltage, with the line through the origin and the 0.4 V point
    axis = axes[1, 1]
    for corner, data in corners.items():
        drains = mrd.drains(data["transfer"])
        gains = [line_fit(*mrd.curve(data["transfer"], drain, data["vt"], step=mrd.COARSE_STEP))[0]
                 for drain in drains]
        held = gains[int(np.argmin(np.abs(drains - mrd.HELD_DRAIN)))]
        axis.plot(drains, 1e6 * np.array(gains), "o", color=COLOURS[corner], markersize=3, label=corner)
        axis.plot([0, 1.5], [0, 1e6 * held / mrd.HELD_DRAIN * 1.5], color=COLOURS[corner], linewidth=0.6)
    axis.set(xlabel="V_D (V)", ylabel="gain (uA/V)", title="Gain over the window against V_D",
             xlim=(0, 1.55), ylim=(0, None))
    axis.legend(fontsize=7)

    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


# DEVIATION AT 0.4 V, SPLIT
def plot_split(corners, path):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True, sharey=True)
    for axis, (corner, data) in zip(axes.flat, corners.items()):
        gate, current = mrd.curve(data["transfer"], mrd.HELD_DRAIN, data["vt"])
        gain, offset = line_fit(gate, current)
        kit = 100 * (current - gain * gate - offset) / (abs(gain) * np.ptp(gate))
        curves = mrd.deviation_curves(data["params"], gate)
        axis.plot(gate[::2] - data["vt"], kit[::2], "o", color="black", markersize=2.5, label="kit device")
        axis.plot(gate - data["vt"], curves["total"], color="black", linewidth=1, label="fitted equation")
        axis.plot(gate - data["vt"], curves["edge"], color="tab:orange", label="triode-edge part")
        axis.plot(gate - data["vt"], curves["mobility"], color="tab:purple", label="mobility part")
        axis.axhline(0, color="grey", linewidth=0.5)
        figures = data["figures"]
        axis.set_title(f"{corner}: kit {figures['inl_400mv_pct']:.2f}%, edge {figures['edge_pct']:.2f}%, "
                       f"mobility {figures['mobility_pct']:.2f}%", fontsize=8)
    for axis in axes[1]:
        axis.set_xlabel("V_G - V_T (V)")
    for axis in axes[:, 0]:
        axis.set_ylabel("deviation (% of full scale)")
    axes[0, 0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    arguments = sys.argv[1:]
    runs = Path(arguments[0]) if arguments else ROOT / "runs" / "mrd_region"
    pictures = Path(arguments[1]) if len(arguments) > 1 else ROOT / "doc"
    plt.rcParams.update({"font.size": 8})

    corners = load(runs)
    write_parameters(runs, corners)
    plot_region(corners, pictures / "design_note_region.png")
    plot_split(corners, pictures / "design_note_split.png")


if __name__ == "__main__":
    raise SystemExit(run(main))
