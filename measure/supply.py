import re

import numpy as np

from measure.settle import window_mean
from measure.table import MeasureError, emit, need_increasing, read_table, run, run_folder

WINDOW = 1e-6


def source_name(vector):
    """Short name of a current vector: i(vdda) and vdda#branch both become vdda."""
    match = re.fullmatch(r"i\((.*)\)", vector)
    inner = match.group(1) if match else vector.removesuffix("#branch")
    return re.sub(r"[^A-Za-z0-9]", "", inner)


def mean_currents(t, currents):
    """Mean of each current over the last WINDOW of the record."""
    t = np.asarray(t, dtype=float)
    need_increasing(t, "supply time axis")
    return {name: window_mean(t, values, t[-1] - WINDOW, t[-1]) for name, values in currents.items()}


def total_current(means):
    return float(sum(abs(value) for value in means.values()))


def main():
    table = read_table(run_folder() / "supply.txt", min_rows=2)
    vectors = table.names[1:]
    if not vectors:
        raise MeasureError("supply.txt: no current columns")

    currents = {}
    for vector in vectors:
        name = source_name(vector)
        if not name:
            raise MeasureError(f"supply.txt: column '{vector}' gives no usable name")
        if name in currents:
            raise MeasureError(f"supply.txt: two columns reduce to the name '{name}'")
        currents[name] = table.column(vector)
    means = mean_currents(table.scale, currents)

    emit("idd_ua", total_current(means) * 1e6)
    for name, value in means.items():
        emit(f"idd_{name}_ua", abs(value) * 1e6)


if __name__ == "__main__":
    raise SystemExit(run(main))
