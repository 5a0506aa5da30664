import numpy as np

from measure.table import MeasureError, emit, need_increasing, need_points, read_table, run, run_folder

INITIAL_WINDOW = 0.2e-6
FINAL_WINDOW = 1e-6
TOLERANCE = 1e-3


def window_mean(t, v, start, stop):
    """Time average of the linearly interpolated signal over [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not stop > start:
        raise MeasureError(f"window {start:g} s to {stop:g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:g} s to {stop:g} s falls outside the record ({t[0]:g} s to {t[-1]:g} s)")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, v)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def settle_time(t, v, edge, end):
    """Time from edge until v stays within 0.1% of the step around its final value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    need_points(t, 3, "settling")
    need_increasing(t, "settling time axis")
    if not end > edge:
        raise MeasureError(f"settling: end {end:g} s is not after edge {edge:g} s")

    initial = window_mean(t, v, edge - INITIAL_WINDOW, edge)
    final = window_mean(t, v, end - FINAL_WINDOW, end)
    step = abs(final - initial)
    if step <= 1e-9 * np.max(np.abs(v)):
        raise MeasureError(f"settling: no step at edge {edge:g} s")
    band = TOLERANCE * step

    span = np.flatnonzero((t >= edge) & (t <= end))
    excess = np.abs(v[span] - final) - band
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0:
        raise MeasureError(f"settling: already within the band at edge {edge:g} s")
    last = outside[-1]
    if last == len(span) - 1:
        raise MeasureError(f"settling: not settled by end {end:g} s")

    # Band crossing
    before, after = span[last], span[last + 1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    crossing = t[before] + fraction * (t[after] - t[before])
    return float(crossing - edge)


def main():
    folder = run_folder()
    record = read_table(folder / "settle.txt", min_rows=3)
    edges = read_table(folder / "settle_edges.txt")
    time = record.column("time")
    outs = record.column("v(outs)")

    times = [settle_time(time, outs, edge, end)
             for edge, end in zip(edges.column("edge"), edges.column("end"))]

    emit("settle_us", max(times) * 1e6)
    for step, value in enumerate(times):
        emit(f"settle_step{step}_us", value * 1e6)


if __name__ == "__main__":
    raise SystemExit(run(main))
