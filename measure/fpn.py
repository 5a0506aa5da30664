import numpy as np

from measure.linearity import slope
from measure.table import MeasureError, emit, need_points, read_table, run, run_folder

PIXELS = 16


def gain_spread_pct(gains):
    """Sample standard deviation of the gains in % of their mean."""
    gains = np.asarray(gains, dtype=float)
    need_points(gains, 2, "gain spread")
    mean = np.mean(gains)
    if mean == 0:
        raise MeasureError("gain spread: the mean gain is zero")
    return 100 * float(np.std(gains, ddof=1)) / abs(float(mean))


def main():
    table = read_table(run_folder() / "fpn.txt", min_rows=2)
    vpd = table.column("vpd")
    gains = [slope(vpd, table.column(f"z{pixel}")) for pixel in range(PIXELS)]

    emit("gain_fpn_pct", gain_spread_pct(gains))
    emit("gain_mean_v_per_v", np.mean(gains))


if __name__ == "__main__":
    raise SystemExit(run(main))
