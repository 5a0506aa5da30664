import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import mrd, nondestructive
from measure.linearity import line_fit
from measure.loop import loop_figures, read_loop
from measure.spice import ROOT, compose, environment_file, printed, simulate
from measure.table import MeasureError, emit, need_points, read_table, run, run_folder

BLOCK_DECKS = {
    "mrd": ROOT / "bench" / "mrd_region.sp",
    "path": ROOT / "bench" / "model" / "path.sp",
    "conveyor": ROOT / "bench" / "model" / "conveyor.sp",
    "sampler": ROOT / "bench" / "sampler_cds.sp",
}
LOOP_DECK = ROOT / "bench" / "loop.sp"
LOOP_DEFAULTS = ".param row=0 gate=0.5"
LOOP_ROW, LOOP_GATE = 15, 0.5   # the drain loop's crossing in the middle of the window, far row
TRANSFER_DECK = ROOT / "bench" / "model_transfer.sp"
EXPOSURE_DECK = ROOT / "bench" / "model_exposure.sp"
MODEL_SOURCES = [ROOT / "rtl" / "column_model.sv", ROOT / "bench" / "model" / "transfer_tb.sv"]
EXPOSURE_SOURCES = [ROOT / "rtl" / "column_model.sv", ROOT / "bench" / "model" / "exposure_tb.sv"]
STEADY_SOURCES = [ROOT / "rtl" / "column_model.sv", ROOT / "bench" / "model" / "steady_tb.sv"]
SAMPLE_PAIR_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "column_model.sv",
                       ROOT / "bench" / "model" / "nondestructive_tb.sv"]
# Rows compared in each mode. Row 15 in plain mode carries the largest drain drop.
CURVES = {"feedback": ((0, 1), (15, 1)), "plain": ((15, 0),), "exposure": ()}
EXPOSURE_ROW = 15
WINDOW_TOP = 1.47           # reset level above V_T, as the benches place it
COPY_WINDOW = (1.5e-6, 11e-6)
COPY_UNITS = 4                 # the conveyor's output units, each a copy of its input unit
GATE_MATCH = 1e-3           # V, model and transistor levels must be the same gates
C_Z = 0.1e-12               # Z with no sample tracking, an estimate of the conveyor output and wire


# BLOCK FITS

def copy_fit(pixel, z):
    """Z current against X current over the pixel's range: the copy ratio and the X sink's excess."""
    pixel = np.asarray(pixel, dtype=float)
    z = np.asarray(z, dtype=float)
    inside = (pixel >= COPY_WINDOW[0]) & (pixel <= COPY_WINDOW[1])
    need_points(pixel[inside], 5, "conveyor copy")
    ratio, offset = line_fit(pixel[inside], z[inside])
    if not 0.5 * COPY_UNITS < ratio < 2 * COPY_UNITS:
        raise MeasureError(f"conveyor copy: ratio {ratio:.3g} is no mirror's")
    return ratio, offset / ratio


def mirror_pole(tau_low, tau_high, excess, low=1.5e-6, high=10e-6):
    """The mirror pole as TAU_MIRROR at the top shunt current and its power of the current."""
    if min(tau_low, tau_high) <= 0:
        raise MeasureError("mirror pole: a time constant is not positive")
    shunt_low, shunt_high = low + excess, high + excess
    if shunt_low <= 0:
        raise MeasureError("mirror pole: the shunt current at the bottom of the window is not positive")
    power = math.log(tau_low / tau_high) / math.log(shunt_high / shunt_low)
    return tau_high, shunt_high, power


def parameters(figures, mrd_fit, copy, mirror):
    """The model's parameters from the block figures, in the units that the model takes."""
    ratio, excess = copy
    tau_mirror, shunt, power = mirror
    load = figures["r_load_kohm"] * 1e3
    return {
        "VT": mrd_fit["VT"],
        "BETA": mrd_fit["BETA"],
        "N": mrd_fit["N"],
        "THETA": mrd_fit["THETA"],
        "THETA2": mrd_fit["THETA2"],
        "M": mrd_fit["M"],
        "V_RESET": figures["vt_mrd_v"] + WINDOW_TOP,
        "KICK_TOP": figures["kick_1.47"],
        "KICK_MIDDLE": figures["kick_0.97"],
        "KICK_BOTTOM": figures["kick_0.47"],
        "R_LINE": figures["r_line_kohm"] * 1e3,
        "R_SELECT": figures["r_select_kohm"] * 1e3,
        "TAU_LOOP": 1 / (2 * math.pi * figures["loop_ugf_mhz"] * 1e6),
        "K_COPY": ratio,
        "I_EXCESS": excess,
        "TAU_MIRROR": tau_mirror,
        "I_MIRROR": shunt,
        "P_MIRROR": power,
        "R_LOAD": load,
        "C_TRACK": figures["tau_ns"] * 1e-9 / load - C_Z,
        "C_Z": C_Z,
        "GAIN_R": figures["gain_r"],
        "GAIN_S": figures["gain_s"],
        "OFFSET_R": figures["offset_r"],
        "OFFSET_S": figures["offset_s"],
    }


def parameter_header(values):
    """The model's parameters as the macro that the transfer testbench puts on its instance."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"model parameter {name} is {value}")
    pairs = ", ".join(f".{name}({value:.9g})" for name, value in values.items())
    return f"`define MODEL_PARAMETERS {pairs}\n"


# COMPARISON

def error_pct(transistor_gate, transistor_cds, model_gate, model_cds):
    """Largest model error over the window in % of the transistors' full scale (slope times 1 V)."""
    transistor_gate = np.asarray(transistor_gate, dtype=float)
    transistor_cds = np.asarray(transistor_cds, dtype=float)
    model_gate = np.asarray(model_gate, dtype=float)
    model_cds = np.asarray(model_cds, dtype=float)
    need_points(transistor_gate, 3, "model comparison")
    if len(model_gate) != len(transistor_gate) or len(transistor_cds) != len(transistor_gate) \
            or len(model_cds) != len(model_gate):
        raise MeasureError("model comparison: the two curves have different lengths")
    if np.max(np.abs(model_gate - transistor_gate)) > GATE_MATCH:
        raise MeasureError("model comparison: the model's gate levels are not the transistors'")
    gain, _ = line_fit(transistor_gate, transistor_cds)
    full_scale = abs(gain) * 1.0
    if full_scale <= 0:
        raise MeasureError("model comparison: the transistors' curve is flat")
    return 100 * float(np.max(np.abs(model_cds - transistor_cds))) / full_scale


def exposure_error_pct(drops, transistors, model, full_scale):
    """Largest difference of the lit exposures' CDS results from the dark one's, model against
    transistors, in % of the model's full scale. The dark read carries the same dark current."""
    drops, transistors, model = (np.asarray(values, dtype=float) for values in (drops, transistors, model))
    need_points(drops, 2, "exposure comparison")
    if not len(drops) == len(transistors) == len(model):
        raise MeasureError("exposure comparison: drops and results differ in length")
    if full_scale <= 0:
        raise MeasureError("exposure comparison: the model's full scale is not positive")
    if np.ptp(drops) < 0.1:
        raise MeasureError("exposure comparison: the exposures do not span the window")
    difference = (transistors[1:] - transistors[0]) - (model[1:] - model[0])
    return 100 * float(np.max(np.abs(difference))) / full_scale


# RUNS

def block_figures(folder, header, cells):
    """Every block deck at this corner, with the figures that the model needs."""
    outputs = {}
    for name, deck in BLOCK_DECKS.items():
        path = folder / f"model_{name}.sp"
        path.write_text(compose(deck.read_text(), header, cells))
        outputs[name] = simulate(path)
    figures = {}
    for name, deck in [("vt_mrd_v", "path"), ("kick_1.47", "path"), ("kick_0.97", "path"),
                       ("kick_0.47", "path"), ("r_line_kohm", "path"),
                       ("r_select_kohm", "path"), ("r_load_kohm", "sampler"),
                       ("tau_ns", "sampler"), ("gain_r", "sampler"), ("gain_s", "sampler"),
                       ("offset_r", "sampler"), ("offset_s", "sampler"),
                       ("mirror_tau_ns_1.5u", "conveyor"), ("mirror_tau_ns_10u", "conveyor")]:
        figures[name] = printed(outputs[deck], name)
    figures["loop_ugf_mhz"] = loop_crossing(folder, header, cells) / 1e6
    return figures


def loop_crossing(folder, header, cells):
    """Unity-gain frequency of the closed drain loop in Hz, from the column's own loop deck."""
    text = LOOP_DECK.read_text()
    if LOOP_DEFAULTS not in text:
        raise MeasureError(f"{LOOP_DECK.name}: no line '{LOOP_DEFAULTS}' to set the row and gate")
    deck = folder / "model_loop.sp"
    deck.write_text(compose(text.replace(LOOP_DEFAULTS, ""), header, cells, row=LOOP_ROW, gate=LOOP_GATE))
    simulate(deck)
    frequency, gain = read_loop(folder / "loop.txt")
    return loop_figures(frequency, gain)[0]


def run_model(folder, values, row, feedback):
    """The model's transfer curve on one row in one mode, from Icarus."""
    work = folder / f"model_row{row}_feedback{feedback}"
    work.mkdir(exist_ok=True)

    # The transistor deck drives every photodiode from a source, so no drain step reaches it.
    driven = dict(values, KICK_TOP=0.0, KICK_MIDDLE=0.0, KICK_BOTTOM=0.0)
    (work / "model_parameters.svh").write_text(parameter_header(driven))
    icarus(work, MODEL_SOURCES, [f"-Ptransfer_tb.ROW={row}", f"-Ptransfer_tb.FEEDBACK={feedback}"])
    return read_table(work / "transfer_model.txt", min_rows=3)


def icarus(work, sources, parameters):
    """Compile the sources with Icarus in work, with the parameters' overrides, and run them."""
    for step in (["iverilog", "-g2012", "-I", str(work), *parameters, "-o", "model.vvp", *map(str, sources)],
                 ["vvp", "-n", "model.vvp"]):
        try:
            done = subprocess.run(step, cwd=work, capture_output=True, text=True)
        except OSError as error:
            raise MeasureError(f"{step[0]} did not start: {error}") from None
        if done.returncode != 0 or "error" in (done.stdout + done.stderr).lower():
            raise MeasureError(f"{step[0]} failed (exit {done.returncode}): {(done.stdout + done.stderr).strip()[:300]}")


def compare_exposure(folder, header, cells, values):
    """Row 15 exposed with its photodiode floating, on the transistors and in the model."""
    deck = folder / "model_exposure.sp"
    deck.write_text(compose(EXPOSURE_DECK.read_text(), header, cells))
    output = simulate(deck)
    transistors = read_table(folder / "exposure.txt", min_rows=3)
    drops = transistors.column("drop")
    work = folder / "model_exposure"
    work.mkdir(exist_ok=True)
    (work / "model_parameters.svh").write_text(parameter_header(values))
    names = ("DARK", "FIRST", "SECOND")
    if len(drops) != len(names):
        raise MeasureError(f"exposure.txt: {len(drops)} exposures, {len(names)} expected")
    icarus(work, EXPOSURE_SOURCES, [f"-Pexposure_tb.ROW={EXPOSURE_ROW}",
                                    *(f"-Pexposure_tb.{name}={drop:.9g}" for name, drop in zip(names, drops))])
    model = read_table(work / "exposure_model.txt", min_rows=5)
    cds = model.column("cds")
    for name, drop in zip(names, drops):
        emit(f"drop_{name.lower()}_v", drop)
    full_scale = cds[3] - cds[4]
    pulsed = exposure_error_pct(drops, transistors.column("cds"), cds[:3], full_scale)
    steady = compare_steady(folder, output, values, full_scale)
    emit("error_pulsed_pct", pulsed)
    emit("error_steady_pct", steady)
    return max(pulsed, steady)


def discharge_rates(drops, span):
    """Photodiode discharge rates in V/us from the drops that the deck took over span seconds."""
    if not span > 0:
        raise MeasureError("steady light: the span of the drops is not positive")
    return [drop / (span * 1e6) for drop in drops]


def compare_steady(folder, output, values, full_scale):
    """Row 15 read under light that stays on through its read, against the model at the same rates.
    The model integrates the light between the reset and the reset sample too, so its result is
    proportional to the exposure less those 2.2 us, as the transistors' is."""
    transistors = read_table(folder / "steady.txt", min_rows=2)
    drops = transistors.column("drop")
    if len(drops) != 2:
        raise MeasureError(f"steady.txt: {len(drops)} exposures, a dark and a lit one expected")
    dark_rate, lit_rate = discharge_rates(drops, printed(output, "steady_span_s"))
    emit("steady_rate_v_per_us", lit_rate)
    emit("steady_reset_drop_v", printed(output, "steady_reset_drop_v"))
    work = folder / "model_steady"
    work.mkdir(exist_ok=True)
    (work / "model_parameters.svh").write_text(parameter_header(values))
    icarus(work, STEADY_SOURCES, [f"-Psteady_tb.ROW={EXPOSURE_ROW}", f"-Psteady_tb.DARK_RATE={dark_rate:.9g}",
                                  f"-Psteady_tb.LIT_RATE={lit_rate:.9g}"])
    model = read_table(work / "steady_model.txt", min_rows=2)
    return exposure_error_pct(drops, transistors.column("cds"), model.column("cds"), full_scale)


def model_sample_pairs(folder, values):
    """The model's sample pairs and delta-reset reads under the sequencer, with the mode's figures."""
    work = folder / "model_nondestructive"
    work.mkdir(exist_ok=True)
    (work / "model_parameters.svh").write_text(parameter_header(values))
    icarus(work, SAMPLE_PAIR_SOURCES, [])
    found = nondestructive.figures(nondestructive.read_cycles(work / "ndr.txt"),
                                   nondestructive.read_transfer(work / "transfer.txt"))
    for name, value in found.items():
        emit(f"model_{name}", value)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "feedback"
    if mode not in CURVES or len(sys.argv) > 2:
        raise MeasureError(f"usage: python3 -m measure.model [{' | '.join(CURVES)}]")
    folder = run_folder()
    header = environment_file("SIGNOFF_HEADER")
    cells = environment_file("SIGNOFF_NETLIST")

    figures = block_figures(folder, header, cells)
    emit("loop_ugf_mhz", figures["loop_ugf_mhz"])
    device = read_table(folder / "mrd.txt", min_rows=20)
    mrd_fit = mrd.fit_table(device)
    copy_table = read_table(folder / "conveyor_copy.txt", min_rows=10)
    copy = copy_fit(copy_table.scale, copy_table.column("z"))
    mirror = mirror_pole(figures["mirror_tau_ns_1.5u"] * 1e-9, figures["mirror_tau_ns_10u"] * 1e-9, copy[1])
    values = parameters(figures, mrd_fit, copy, mirror)
    (folder / "model_parameters.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))

    if mode == "exposure":
        emit("error_pct", compare_exposure(folder, header, cells, values))
        model_sample_pairs(folder, values)
        return

    errors = []
    for row, feedback in CURVES[mode]:
        name = f"row{row}" + ("" if feedback else "_plain")
        deck = folder / f"model_transfer_{name}.sp"
        deck.write_text(compose(TRANSFER_DECK.read_text(), header, cells, row=row, feedback=feedback))
        simulate(deck)
        transistors = read_table(folder / "transfer.txt", min_rows=3)
        (folder / "transfer.txt").rename(folder / f"transfer_{name}.txt")
        model = run_model(folder, values, row, feedback)
        error = error_pct(transistors.column("vpd"), transistors.column("cds"),
                          model.column("gate"), model.column("cds"))
        emit(f"error_{name}_pct", error)
        errors.append(error)

    emit("error_pct", max(errors))


if __name__ == "__main__":
    raise SystemExit(run(main))
