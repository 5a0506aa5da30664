import sys

import numpy as np

from measure.table import MeasureError, emit, need_points, read_table, run, run_folder

READY_BAND = 0.010  # V about the idle value of X


def read_fault(label, cds, planned):
    """Reason a read cannot enter a figure, or None when it can."""
    if not planned > 0:
        raise MeasureError(f"{label}: planned CDS {planned:g} V is not positive")
    if cds <= 0:
        return f"{label}: CDS {cds * 1e3:.4g} mV is not positive"
    if cds < planned / 2:
        return f"{label}: CDS {cds * 1e3:.4g} mV is below half the planned {planned * 1e3:.4g} mV"
    return None


def row_fault(row, cds, planned):
    return read_fault(f"row {row}", cds, planned)


def row_match_pct(cds_a, cds_b):
    """Difference of two CDS results in % of their mean."""
    mean = (cds_a + cds_b) / 2
    if not mean > 0:
        raise MeasureError("row match: the mean CDS is not positive")
    return 100 * abs(cds_a - cds_b) / mean


def ready_time(time, x, supply_up, first_command, band=READY_BAND):
    """Seconds from supply_up to the last moment X lies more than band from its value at first_command."""
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    need_points(time, 2, "power-up record")
    if np.any(np.diff(time) < 0):
        raise MeasureError("power-up record: time runs backwards")
    if not supply_up < first_command:
        raise MeasureError(
            f"power-up: first command at {first_command:g} s is not after supply-up at {supply_up:g} s")
    if time[0] > supply_up or time[-1] < first_command:
        raise MeasureError(
            f"power-up record covers {time[0]:g} to {time[-1]:g} s, "
            f"not {supply_up:g} to {first_command:g} s")

    # Window from supply-up to the first command, both ends interpolated
    idle = np.interp(first_command, time, x)
    inside = (time > supply_up) & (time < first_command)
    window_time = np.concatenate(([supply_up], time[inside], [first_command]))
    deviation = np.abs(np.concatenate(([np.interp(supply_up, time, x)], x[inside], [idle])) - idle)

    outside = np.flatnonzero(deviation > band)
    if len(outside) == 0:
        return 0.0

    # Crossing back into the band after the last point outside it
    last = outside[-1]
    before, after = deviation[last], deviation[last + 1]
    crossing = window_time[last] + (before - band) / (before - after) * (
        window_time[last + 1] - window_time[last])
    return float(crossing - supply_up)


def main():
    folder = run_folder()
    table = read_table(folder / "readout.txt")
    if len(table) != 2:
        raise MeasureError(f"readout.txt: {len(table)} rows, exactly two expected")
    rows = table.column("row")
    cds = table.column("cds")
    planned = table.column("planned")
    if np.any(rows != np.round(rows)) or rows[0] == rows[1]:
        raise MeasureError(
            f"readout.txt: row numbers {rows[0]:g} and {rows[1]:g} are not two distinct rows")
    rows = rows.astype(int)

    power = read_table(folder / "readout_power.txt")
    if len(power) != 1:
        raise MeasureError(f"readout_power.txt: {len(power)} rows, exactly one expected")
    record = read_table(folder / "readout_x.txt")
    ready = ready_time(record.column("time"), record.column("x"),
                       power.column("supply")[0], power.column("command")[0])
    emit("ready_us", ready * 1e6)

    for row, value in zip(rows, cds):
        emit(f"cds_row{row}_mv", value * 1e3)

    # A row that failed to read gets no match figure. The sign-off then reports it as not measured.
    faults = [row_fault(*entry) for entry in zip(rows, cds, planned)]
    faults = [fault for fault in faults if fault]
    if faults:
        for fault in faults:
            print(f"readout: {fault}", file=sys.stderr)
        return
    emit("row_match_pct", row_match_pct(cds[0], cds[1]))


if __name__ == "__main__":
    raise SystemExit(run(main))
