import sys

import numpy as np

from measure.table import MeasureError, emit, read_table, run, run_folder


def row_fault(row, cds, planned):
    """Reason a read row cannot enter the match figure, or None when it can."""
    if not planned > 0:
        raise MeasureError(f"row {row}: planned CDS {planned:g} V is not positive")
    if cds <= 0:
        return f"row {row}: CDS {cds * 1e3:.4g} mV is not positive"
    if cds < planned / 2:
        return f"row {row}: CDS {cds * 1e3:.4g} mV is below half the planned {planned * 1e3:.4g} mV"
    return None


def row_match_pct(cds_a, cds_b):
    """Difference of two CDS results in % of their mean."""
    mean = (cds_a + cds_b) / 2
    if not mean > 0:
        raise MeasureError("row match: the mean CDS is not positive")
    return 100 * abs(cds_a - cds_b) / mean


def main():
    table = read_table(run_folder() / "readout.txt")
    if len(table) != 2:
        raise MeasureError(f"readout.txt: {len(table)} rows, exactly two expected")
    rows = table.column("row")
    cds = table.column("cds")
    planned = table.column("planned")
    if np.any(rows != np.round(rows)) or rows[0] == rows[1]:
        raise MeasureError(
            f"readout.txt: row numbers {rows[0]:g} and {rows[1]:g} are not two distinct rows")
    rows = rows.astype(int)

    for row, value in zip(rows, cds):
        emit(f"cds_row{row}_mv", value * 1e3)

    # A row that failed to read gets no figure. The sign-off then reports it as not measured.
    faults = [row_fault(*entry) for entry in zip(rows, cds, planned)]
    faults = [fault for fault in faults if fault]
    if faults:
        for fault in faults:
            print(f"readout: {fault}", file=sys.stderr)
        return
    emit("row_match_pct", row_match_pct(cds[0], cds[1]))


if __name__ == "__main__":
    raise SystemExit(run(main))
