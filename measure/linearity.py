import numpy as np

from measure.table import MeasureError, emit, need_points, read_table, run, run_folder


def line_fit(x, y):
    """Least-squares line through (x, y), returned as (slope, intercept)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    need_points(x, 2, "line fit")
    if len(x) != len(y):
        raise MeasureError(f"line fit: {len(x)} x values against {len(y)} y values")
    if np.ptp(x) == 0:
        raise MeasureError("line fit: x does not vary")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def slope(x, y):
    return line_fit(x, y)[0]


def inl_pct(x, y):
    """Worst deviation from the best-fit line, in % of the line's span over the x range."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    need_points(x, 3, "INL")
    gain, offset = line_fit(x, y)
    span = abs(gain) * np.ptp(x)
    if span <= 1e-9 * np.max(np.abs(y)):
        raise MeasureError("INL: the fitted line is flat")
    deviation = y - (gain * x + offset)
    return 100 * float(np.max(np.abs(deviation))) / span


def main():
    table = read_table(run_folder() / "linearity.txt", min_rows=3)
    vpd = table.column("vpd")
    cds = table.column("cds")

    emit("inl_pct", inl_pct(vpd, cds))
    emit("gain_v_per_v", slope(vpd, cds))


if __name__ == "__main__":
    raise SystemExit(run(main))
