import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.linearity import inl_pct, line_fit
from measure.table import MeasureError, Table, emit, need_points, read_table, run, run_folder

PARAMETERS = ("VT", "BETA", "N", "THETA", "THETA2", "M")

# WINDOW AND DRAINS
WINDOW_START = 0.47
WINDOW_WIDTH = 1.0
WINDOW_SHIFT = 0.05
HELD_DRAIN = 0.4
SATURATED_DRAIN = 1.3
FIT_DRAINS = (0.30, 0.35, 0.40, 0.45)
RECORD_DRAINS = FIT_DRAINS + (SATURATED_DRAIN,)
FINE_STEP = 0.01
COARSE_STEP = 0.05
TOLERANCE = 1e-4

# Worst fit residual accepted, in % of the current's span at each drain
RESIDUAL_LIMIT_PCT = 0.5

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


# DEVICE EQUATION

def _checked(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasureError(f"MRD parameters: {', '.join(missing)} missing")
    values = {name: float(params[name]) for name in PARAMETERS}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"MRD parameters: not all finite ({values})")
    if values["BETA"] <= 0 or values["N"] <= 0 or values["M"] <= 0:
        raise MeasureError(f"MRD parameters: BETA, N and M must be positive ({values})")
    return values


def drain_current(gate, drain, params, edge=True):
    """Drain current of MRD in A. With edge=False the drain voltage is not limited at V_DSAT."""
    values = _checked(params)
    gate, drain = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(drain, dtype=float))
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain))):
        raise MeasureError("MRD current: gate or drain not finite")
    if np.any(drain < 0):
        raise MeasureError("MRD current: negative drain voltage")

    # The equation holds in strong inversion only, so it gives no current at or below VT
    overdrive = gate - values["VT"]
    on = overdrive > 0
    saturation = np.where(on, overdrive, 1.0) / values["N"]
    if edge:
        sharpness = values["M"]
        effective = drain / (1 + (drain / saturation) ** sharpness) ** (1 / sharpness)
    else:
        effective = drain
    mobility = 1 + values["THETA"] * overdrive + values["THETA2"] * overdrive ** 2
    current = values["BETA"] * (overdrive - values["N"] * effective / 2) * effective / mobility
    return np.where(on, current, 0.0)


# FIT

def _grid(gate, drain, current):
    arrays = [np.asarray(values, dtype=float).ravel() for values in (gate, drain, current)]
    if len({len(values) for values in arrays}) != 1:
        raise MeasureError("MRD fit: gate, drain and current differ in length")
    gate, drain, current = arrays
    need_points(gate, 4 * len(PARAMETERS), "MRD fit")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("MRD fit: a gate, drain or current value is not finite")
    if np.ptp(gate) == 0 or np.ptp(current) == 0:
        raise MeasureError("MRD fit: gate or current does not vary")
    if len(np.unique(np.round(drain, 6))) < 2:
        raise MeasureError("MRD fit: needs at least two drain voltages")
    if np.any(current <= 0) or np.any(drain <= 0):
        raise MeasureError("MRD fit: every current and drain voltage must be positive")
    return gate, drain, current


def _spans(drain, current):
    """The current's span at each point's own drain voltage."""
    keys = np.round(drain, 6)
    spans = np.empty_like(current)
    for key in np.unique(keys):
        same = keys == key
        if np.count_nonzero(same) < 2 or np.ptp(current[same]) == 0:
            raise MeasureError(f"MRD fit: the current at {key:g} V of drain does not vary")
        spans[same] = np.ptp(current[same])
    return spans


def residual_pct(gate, drain, current, params):
    """Worst model error in % of the current's span at the same drain."""
    gate, drain, current = _grid(gate, drain, current)
    error = drain_current(gate, drain, params) - current
    return 100 * float(np.max(np.abs(error) / _spans(drain, current)))


def fit(gate, drain, current, evaluations=4000):
    """Least-squares fit of every MRD parameter to the kit device's currents."""
    gate, drain, current = _grid(gate, drain, current)
    spans = _spans(drain, current)

    # Start from a line at the lowest drain, where the device is furthest into triode
    lowest = np.isclose(drain, drain.min())
    gain, offset = line_fit(gate[lowest], current[lowest])
    if gain <= 0:
        raise MeasureError("MRD fit: the current does not rise with the gate")
    beta = gain / drain.min()
    start = [-offset / gain - 0.65 * drain.min(), 1.0, 1.3, 0.0, 0.0, 3.0]
    lower = [-np.inf, 1e-3, 0.5, -np.inf, -np.inf, 0.5]
    upper = [gate.min() - 1e-3, 1e3, 4.0, np.inf, np.inf, 50.0]
    start[0] = min(start[0], upper[0] - 0.05)

    def unpack(vector):
        values = dict(zip(PARAMETERS, vector))
        values["BETA"] = vector[1] * beta
        return values

    def error(vector):
        return (drain_current(gate, drain, unpack(vector)) - current) / spans

    result = least_squares(error, start, bounds=(lower, upper), x_scale="jac", max_nfev=evaluations,
                           ftol=1e-12, xtol=1e-12, gtol=1e-12)
    if not result.success:
        raise MeasureError(f"MRD fit did not converge: {result.message}")
    params = {name: float(value) for name, value in unpack(result.x).items()}
    worst = residual_pct(gate, drain, current, params)
    if worst > RESIDUAL_LIMIT_PCT:
        raise MeasureError(f"MRD fit: worst residual {worst:.3g}% of span, limit {RESIDUAL_LIMIT_PCT}%")
    return params


# DEVIATION AND ITS PARTS

def window(vt, step=FINE_STEP):
    count = int(round(WINDOW_WIDTH / step)) + 1
    return vt + WINDOW_START + step * np.arange(count)


def _deviation(gate, current):
    gain, offset = line_fit(gate, current)
    return current - (gain * gate + offset)


def deviation_curves(params, gate, drain=HELD_DRAIN):
    """Deviation from the best-fit line over the gates, whole and split, in % of the line's span.

    The edge part is what the V_DSAT limit adds without mobility reduction, and the mobility part
    the rest, so the two parts add up to the whole.
    """
    gate = np.asarray(gate, dtype=float)
    need_points(gate, 3, "MRD deviation")
    whole = drain_current(gate, drain, params)
    gain, _ = line_fit(gate, whole)
    span = abs(gain) * np.ptp(gate)
    if span <= 0:
        raise MeasureError("MRD deviation: the current does not change over the gates")

    bare = dict(params, THETA=0.0, THETA2=0.0)
    edge = _deviation(gate, drain_current(gate, drain, bare)) - _deviation(
        gate, drain_current(gate, drain, bare, edge=False))
    total = _deviation(gate, whole)
    return {"total": 100 * total / span, "edge": 100 * edge / span,
            "mobility": 100 * (total - edge) / span}


def worst(values):
    """Largest magnitude, whatever its sign or position."""
    values = np.asarray(values, dtype=float)
    need_points(values, 1, "worst value")
    return float(np.max(np.abs(values)))


def deviation_parts(params, vt, drain=HELD_DRAIN):
    """Worst deviation over the window from vt, whole and split, in % of full scale."""
    curves = deviation_curves(params, window(vt), drain)
    return {name: worst(values) for name, values in curves.items()}


# KIT CURVES

def threshold(table):
    values = table.column("vt")
    if np.ptp(values) > 1e-9:
        raise MeasureError(f"{table.path.name}: the threshold column is not constant")
    return float(values[0])


def curve(table, drain, vt, step=None, start=WINDOW_START):
    """The kit current over the window at one drain voltage, by rising gate."""
    gate = table.column("gate")
    current = table.column("current")
    chosen = np.abs(table.column("drain") - drain) < TOLERANCE
    chosen &= (gate > vt + start - TOLERANCE) & (gate < vt + start + WINDOW_WIDTH + TOLERANCE)
    if step is not None:
        steps = (gate - vt - start) / step
        chosen &= np.abs(steps - np.round(steps)) < TOLERANCE / step
    order = np.argsort(gate[chosen])
    gate, current = gate[chosen][order], current[chosen][order]
    expected = int(round(WINDOW_WIDTH / (step or FINE_STEP))) + 1
    if len(gate) != expected:
        raise MeasureError(
            f"{table.path.name}: {len(gate)} window points at {drain:g} V of drain, {expected} expected")
    return gate, current


def drains(table):
    values = np.unique(np.round(table.column("drain"), 4))
    return values[values > 0]


def window_grid(table):
    """Gate, drain and current over the window at the fitted drains."""
    vt = threshold(table)
    points = [curve(table, drain, vt) for drain in FIT_DRAINS]
    gate = np.concatenate([gate_values for gate_values, _ in points])
    drain = np.concatenate([np.full(len(gate_values), drain) for drain, (gate_values, _) in zip(FIT_DRAINS, points)])
    current = np.concatenate([current_values for _, current_values in points])
    return gate, drain, current


def fit_table(table):
    """The device equation fitted to a transfer table of the MRD region deck."""
    return fit(*window_grid(table))


def analyse(table):
    """Every figure of one corner's transfer table, and the fitted parameters."""
    vt = threshold(table)
    gate, current = curve(table, HELD_DRAIN, vt)
    saturated_gate, saturated = curve(table, SATURATED_DRAIN, vt)
    grid_gate, grid_drain, grid_current = window_grid(table)
    params = fit(grid_gate, grid_drain, grid_current)
    parts = deviation_parts(params, vt)

    figures = {
        "id_top_ua": 1e6 * current[-1],
        "id_bottom_ua": 1e6 * current[0],
        "gain_ua_per_v": 1e6 * line_fit(gate, current)[0],
        "inl_400mv_pct": inl_pct(gate, current),
        "inl_400mv_start_420mv_pct": inl_pct(*curve(table, HELD_DRAIN, vt, start=WINDOW_START - WINDOW_SHIFT)),
        "inl_400mv_start_520mv_pct": inl_pct(*curve(table, HELD_DRAIN, vt, start=WINDOW_START + WINDOW_SHIFT)),
        "inl_1300mv_pct": inl_pct(saturated_gate, saturated),
        "id_top_1300mv_ua": 1e6 * saturated[-1],
        "gain_1300mv_ua_per_v": 1e6 * line_fit(saturated_gate, saturated)[0],
        "model_vt_v": params["VT"],
        "model_beta_ua_per_v2": 1e6 * params["BETA"],
        "model_n": params["N"],
        "model_theta_per_v": params["THETA"],
        "model_theta2_per_v2": params["THETA2"],
        "model_m": params["M"],
        "model_residual_pct": residual_pct(grid_gate, grid_drain, grid_current, params),
        "model_inl_pct": parts["total"],
        "edge_pct": parts["edge"],
        "mobility_pct": parts["mobility"],
        "edge_gate_above_vt_v": params["VT"] + HELD_DRAIN * params["N"] - vt,
    }
    return figures, params


# RECORDED TABLES

def read_record(path):
    """A recorded table: a comment line naming its command, then a wrdata-style table."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines or not lines[0][1][0].startswith("#"):
        raise MeasureError(f"{path.name}: no first line naming the command that made it")
    if len(lines) < 3:
        raise MeasureError(f"{path.name}: no data rows")
    names = lines[1][1]
    rows = []
    for number, fields in lines[2:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path.name}: line {number} has {len(fields)} values, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} holds a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: a value is not finite")
    return Table(path, names, data)


def write_record(path, command, names, columns, formats):
    lines = [f"# {command}", " ".join(names)]
    lines += [" ".join(form.format(value + 0.0) for form, value in zip(formats, row)) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def record(source, target, corner):
    """Copy what the design note needs from one corner's run into the recorded tables."""
    transfer = read_table(Path(source) / "mrd.txt", min_rows=2)
    output = read_table(Path(source) / "mrd_output.txt", min_rows=2)
    vt = threshold(transfer)
    command = (f"make design-note: signoff sim bench/device.toml mrd_region --corner {corner} "
               f"(kit device models, bare MRD)")

    # The window, shifted both ways, in 10 mV steps at the fitted drains and at 1.3 V, and the window
    # alone in 50 mV steps at every tenth of a volt
    gate = transfer.column("gate")
    drain = transfer.column("drain")
    start = vt + WINDOW_START
    inside = (gate > start - TOLERANCE) & (gate < start + WINDOW_WIDTH + TOLERANCE)
    shifted = (gate > start - WINDOW_SHIFT - TOLERANCE) & (gate < start + WINDOW_WIDTH + WINDOW_SHIFT + TOLERANCE)
    steps = (gate - start) / COARSE_STEP
    coarse = np.abs(steps - np.round(steps)) < TOLERANCE / COARSE_STEP
    tenths = np.abs(drain * 10 - np.round(drain * 10)) < TOLERANCE * 10
    fine = np.any([np.abs(drain - value) < TOLERANCE for value in RECORD_DRAINS], axis=0)
    kept = (fine & shifted) | (coarse & tenths & inside)
    columns = [gate[kept], drain[kept], transfer.column("current")[kept], np.full(np.count_nonzero(kept), vt)]
    target = Path(target)
    write_record(target / f"{corner}_transfer.txt", command, ["gate", "drain", "current", "vt"], columns,
                 ["{:.5f}", "{:.3f}", "{:.6e}", "{:.5f}"])

    drain = output.column("drain")
    kept = np.abs(drain * 50 - np.round(drain * 50)) < TOLERANCE * 50
    columns = [output.column("gate")[kept], drain[kept], output.column("current")[kept]]
    write_record(target / f"{corner}_output.txt", command, ["gate", "drain", "current"], columns,
                 ["{:.5f}", "{:.3f}", "{:.6e}"])


# POST SCRIPT

def main():
    folder = run_folder()
    transfer = read_table(folder / "mrd.txt", min_rows=2)
    read_table(folder / "mrd_output.txt", min_rows=2)
    figures, _ = analyse(transfer)
    for name, value in figures.items():
        emit(name, value)


def main_record(arguments):
    if len(arguments) != 3:
        raise MeasureError("usage: python3 -m measure.mrd record RUN_FOLDER TARGET_FOLDER CORNER")
    record(*arguments)


if __name__ == "__main__":
    if sys.argv[1:2] == ["record"]:
        raise SystemExit(run(lambda: main_record(sys.argv[2:])))
    raise SystemExit(run(main))
