import sys

import numpy as np

from measure.readout import read_fault
from measure.table import MeasureError, emit, read_table, run, run_folder


def first_read_pct(cds_first, cds_second, full_scale):
    """Difference of two CDS results in % of full scale."""
    if not full_scale > 0:
        raise MeasureError(f"full scale {full_scale:g} V is not positive")
    return 100 * abs(cds_first - cds_second) / full_scale


def main():
    table = read_table(run_folder() / "first_read.txt")
    if len(table) != 2:
        raise MeasureError(f"first_read.txt: {len(table)} rows, exactly two expected")
    reads = table.column("read")
    cds = table.column("cds")
    planned = table.column("planned")
    full_scale = table.column("full_scale")
    if not np.array_equal(reads, [1, 2]):
        raise MeasureError(
            f"first_read.txt: reads numbered {reads[0]:g} and {reads[1]:g}, 1 and 2 expected")
    if full_scale[0] != full_scale[1]:
        raise MeasureError("first_read.txt: the two reads give different full scales")

    emit("cds_first_mv", cds[0] * 1e3)
    emit("cds_second_mv", cds[1] * 1e3)

    # A read that failed gets no figure. The sign-off then reports it as not measured.
    faults = [read_fault(f"read {read:g}", value, plan)
              for read, value, plan in zip(reads, cds, planned)]
    faults = [fault for fault in faults if fault]
    if faults:
        for fault in faults:
            print(f"first_read: {fault}", file=sys.stderr)
        return
    emit("first_read_pct", first_read_pct(cds[0], cds[1], full_scale[0]))


if __name__ == "__main__":
    raise SystemExit(run(main))
