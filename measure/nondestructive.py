import numpy as np

from measure.table import MeasureError, emit, read_table, run, run_folder

COLUMNS = ("reset_v", "first_v", "second_v", "signal_v", "reset_sample_v", "next_reset_v",
           "first_out", "second_out", "cds", "t_reset_end", "t_first", "t_second", "t_signal",
           "t_reset_sample", "t_next_reset_end")
FULL_SCALE = 1.0        # V at the gate
FOLLOW_CYCLES = 3
FOLLOW_SPREAD = 1e-3    # V, least spread of the reset steps for a slope


def read_cycles(path):
    table = read_table(path)
    return {name: table.column(name) for name in COLUMNS}


def pair_gain(cycles):
    """Output volts per gate volt of the delta-reset pair, a fit through the origin."""
    swing = cycles["reset_sample_v"] - cycles["signal_v"]
    norm = float(np.dot(swing, swing))
    if norm <= 0:
        raise MeasureError("pair gain: the photodiode did not move between the read's samples")
    gain = float(np.dot(swing, cycles["cds"])) / norm
    if not gain > 0:
        raise MeasureError(f"pair gain: {gain:.4g} is not positive")
    return gain


def worst(values):
    """The value furthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def follow_pct(errors, steps, what):
    """Slope of a mode's error against the reset step, in %."""
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if len(steps) < FOLLOW_CYCLES:
        raise MeasureError(f"{what} reset follow: {len(steps)} cycles, at least {FOLLOW_CYCLES} needed")
    if np.ptp(steps) < FOLLOW_SPREAD:
        raise MeasureError(f"{what} reset follow: the reset steps spread over {1e3 * np.ptp(steps):.3g} mV, "
                           f"at least {1e3 * FOLLOW_SPREAD:.3g} mV needed")
    slope = np.polyfit(steps, errors, 1)[0]
    return 100 * float(slope)


def positive(values, what):
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise MeasureError(f"{what} is not positive in every cycle")
    return values


def results(cycles):
    """Reset steps, and each mode's result and error in gate volts, by the pair's gain."""
    gain = pair_gain(cycles)
    mode = (cycles["first_out"] - cycles["second_out"]) / gain
    delta = cycles["cds"] / gain
    return {
        "gain": gain,
        "steps": cycles["next_reset_v"] - cycles["reset_v"],
        "mode": mode,
        "mode_error": mode - (cycles["first_v"] - cycles["second_v"]),
        "delta": delta,
        "delta_error": delta - (cycles["reset_v"] - cycles["signal_v"]),
    }


def figures(cycles):
    """The mode's figures from the cycles' table, in gate volts with a 1 V full scale."""
    found = results(cycles)
    gain, steps, mode, mode_error = found["gain"], found["steps"], found["mode"], found["mode_error"]
    delta, delta_error = found["delta"], found["delta_error"]

    # STEADY LIGHT
    # The delta-reset read loses the light between its own RST and its reset sample.
    lost = positive(cycles["t_reset_sample"] - cycles["t_next_reset_end"], "time from RST to the reset sample")
    mode_span = positive(cycles["t_second"] - cycles["t_first"], "time between the samples")
    delta_span = positive(cycles["t_signal"] - cycles["t_reset_end"] - lost, "delta-reset exposure less the lost time")
    mode_rate = mode / mode_span
    delta_rate = positive((delta - steps) / delta_span, "delta-reset rate")
    rate_ratio = 1 + worst(mode_rate / delta_rate - 1)

    first = int(np.argmin(cycles["t_reset_end"]))
    exposure = cycles["t_second"][first] - cycles["t_reset_end"][first]
    before = cycles["t_first"][first] - cycles["t_reset_end"][first]
    if not exposure > lost[first]:
        raise MeasureError("gain ratio: the exposure is not longer than the delta-reset read's lost time")
    expected = (exposure - before) / (exposure - lost[first])

    return {
        "pair_gain": gain,
        "ndr_error_pct": 100 * float(np.max(np.abs(mode_error))) / FULL_SCALE,
        "dr_error_pct": 100 * float(np.max(np.abs(delta_error))) / FULL_SCALE,
        "ndr_reset_follow_pct": follow_pct(mode_error, steps, "sample pair"),
        "dr_reset_follow_pct": follow_pct(delta_error, steps, "delta-reset"),
        "rate_ratio": rate_ratio,
        "gain_ratio": float(expected * rate_ratio),
        "gain_ratio_expected": float(expected),
    }


def paired_follow(cycles, level):
    """Each mode's follow of the reset steps against a run of the same cycles with other steps.
    The difference drops what the transfer curve's bend puts into the errors, which three cycles
    of different exposures cannot part from the steps."""
    if len(cycles["reset_v"]) != len(level["reset_v"]):
        raise MeasureError("paired follow: the two runs have different numbers of cycles")
    stepped, reference = results(cycles), results(level)
    steps = stepped["steps"] - reference["steps"]
    return {
        "ndr_reset_follow_paired_pct": follow_pct(stepped["mode_error"] - reference["mode_error"], steps,
                                                  "paired sample pair"),
        "dr_reset_follow_paired_pct": follow_pct(stepped["delta_error"] - reference["delta_error"], steps,
                                                 "paired delta-reset"),
    }


def main():
    for name, value in figures(read_cycles(run_folder() / "ndr.txt")).items():
        emit(name, value)


if __name__ == "__main__":
    raise SystemExit(run(main))
