import numpy as np

from measure.table import MeasureError, emit, need_increasing, need_points, read_table, run, run_folder

COLUMNS = ("reset_v", "first_v", "second_v", "signal_v", "reset_sample_v", "next_reset_v",
           "first_out", "second_out", "signal_out", "cds", "t_reset_end", "t_first", "t_second",
           "t_signal", "t_reset_sample", "t_next_reset_end")
FULL_SCALE = 1.0        # V at the gate
TRANSFER_POINTS = 11
FOLLOW_CYCLES = 3
FOLLOW_SPREAD = 1e-3    # V, least spread of the reset levels or steps for a slope


def read_cycles(path):
    table = read_table(path)
    return {name: table.column(name) for name in COLUMNS}


def read_transfer(path):
    """OUTS tracking against PD, the column's own transfer curve, as (gate, out) arrays."""
    table = read_table(path, min_rows=TRANSFER_POINTS)
    gate, out = table.column("gate"), table.column("out")
    need_increasing(gate, f"{table.path.name}: gate")
    if not np.all(np.diff(out) > 0):
        raise MeasureError(f"{table.path.name}: OUTS does not rise with the gate at every point")
    return gate, out


def transfer_gain(transfer):
    """Output volts per gate volt, the slope of the curve's best-fit line."""
    gate, out = transfer
    need_points(gate, 2, "transfer gain")
    return float(np.polyfit(gate, out, 1)[0])


def to_gate(out, transfer):
    """The gate at which the column tracks to each output, by the curve's inverse."""
    gate, curve = transfer
    out = np.asarray(out, dtype=float)
    if np.any(out < curve[0]) or np.any(out > curve[-1]):
        raise MeasureError(f"to gate: an output lies outside the transfer curve's "
                           f"{curve[0]:.4g} to {curve[-1]:.4g} V")
    return np.interp(out, curve, gate)


def worst(values):
    """The value furthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def follow_pct(errors, levels, what):
    """Slope of a mode's error against the reset levels or steps that it might follow, in %."""
    errors = np.asarray(errors, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(levels) < FOLLOW_CYCLES:
        raise MeasureError(f"{what} reset follow: {len(levels)} cycles, at least {FOLLOW_CYCLES} needed")
    if np.ptp(levels) < FOLLOW_SPREAD:
        raise MeasureError(f"{what} reset follow: the reset levels spread over {1e3 * np.ptp(levels):.3g} mV, "
                           f"at least {1e3 * FOLLOW_SPREAD:.3g} mV needed")
    return 100 * float(np.polyfit(levels, errors, 1)[0])


def positive(values, what):
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise MeasureError(f"{what} is not positive in every cycle")
    return values


def results(cycles, transfer):
    """Reset steps, and each mode's result and error in gate volts.

    Every held output is referred to the gate through the column's transfer curve, so the column's
    own bend, which the linearity rows hold, stays out of both modes' errors. The sample pair is
    judged against the photodiode's drop between its samples, and the delta-reset read against the
    drop from the end of its reset to its signal sample, so the read's error keeps the reset step
    and the light lost after its own RST. What the samples themselves do to the photodiode is
    judged against a twin in the bench (pair_disturb_pct)."""
    mode = to_gate(cycles["first_out"], transfer) - to_gate(cycles["second_out"], transfer)
    outr = cycles["signal_out"] + cycles["cds"]
    delta = to_gate(outr, transfer) - to_gate(cycles["signal_out"], transfer)
    return {
        "steps": cycles["next_reset_v"] - cycles["reset_v"],
        "mode": mode,
        "mode_error": mode - (cycles["first_v"] - cycles["second_v"]),
        "delta": delta,
        "delta_error": delta - (cycles["reset_v"] - cycles["signal_v"]),
    }


def figures(cycles, transfer):
    """The mode's figures from the cycles' table and the transfer curve, in gate volts with a 1 V full scale."""
    found = results(cycles, transfer)
    steps, mode, mode_error = found["steps"], found["mode"], found["mode_error"]
    delta, delta_error = found["delta"], found["delta_error"]

    # STEADY LIGHT
    # The delta-reset read loses the light between its own RST and its reset sample.
    lost = positive(cycles["t_reset_sample"] - cycles["t_next_reset_end"], "time from RST to the reset sample")
    mode_span = positive(cycles["t_second"] - cycles["t_first"], "time between the samples")
    delta_span = positive(cycles["t_signal"] - cycles["t_reset_end"] - lost, "delta-reset exposure less the lost time")
    mode_rate = mode / mode_span
    delta_rate = positive((delta - steps) / delta_span, "delta-reset rate")
    rate_ratio = 1 + worst(mode_rate / delta_rate - 1)

    # GAIN RATIO
    # For an exposure T from the end of a reset, the pair counts T less the time to its first sample
    # and the delta-reset read T less its lost time. T is the first cycle's, to its second sample.
    first = int(np.argmin(cycles["t_reset_end"]))
    exposure = cycles["t_second"][first] - cycles["t_reset_end"][first]
    before = cycles["t_first"][first] - cycles["t_reset_end"][first]
    if not exposure > lost[first]:
        raise MeasureError("gain ratio: the exposure is not longer than the delta-reset read's lost time")
    expected = (exposure - before) / (exposure - lost[first])

    # RESET FOLLOW
    # The pair starts from its cycle's reset level and the delta-reset read ends on the next one, so
    # each error is set against what could reach it: the pair's against its reset level, the read's
    # against the step between its two resets.
    return {
        "transfer_gain": transfer_gain(transfer),
        "ndr_error_pct": 100 * float(np.max(np.abs(mode_error))) / FULL_SCALE,
        "dr_error_pct": 100 * float(np.max(np.abs(delta_error))) / FULL_SCALE,
        "ndr_reset_follow_pct": follow_pct(mode_error, cycles["reset_v"], "sample pair"),
        "dr_reset_follow_pct": follow_pct(delta_error, steps, "delta-reset"),
        "rate_ratio": rate_ratio,
        "gain_ratio": float(expected * rate_ratio),
        "gain_ratio_expected": float(expected),
    }


def main():
    folder = run_folder()
    found = figures(read_cycles(folder / "ndr.txt"), read_transfer(folder / "transfer.txt"))
    for name, value in found.items():
        emit(name, value)


if __name__ == "__main__":
    raise SystemExit(run(main))
