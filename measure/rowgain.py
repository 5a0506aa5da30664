from measure.linearity import slope
from measure.table import MeasureError, emit, read_table, run, run_folder


def gain_diff_pct(gain_a, gain_b):
    """Gain difference in % of the mean gain."""
    mean = (gain_a + gain_b) / 2

    # Divide by the magnitude. An inverting pair would otherwise give a negative figure,
    # which passes any maximum.
    if mean == 0:
        raise MeasureError("row gain: the mean gain is zero")
    return 100 * abs(gain_a - gain_b) / abs(mean)


def main():
    table = read_table(run_folder() / "rowgain.txt", min_rows=2)
    vpd = table.column("vpd")
    gain_first = slope(vpd, table.column("z0"))
    gain_last = slope(vpd, table.column("z15"))

    emit("gain_diff_pct", gain_diff_pct(gain_first, gain_last))
    emit("gain_row0_v_per_v", gain_first)
    emit("gain_row15_v_per_v", gain_last)


if __name__ == "__main__":
    raise SystemExit(run(main))
