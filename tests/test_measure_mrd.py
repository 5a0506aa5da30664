import shutil
import subprocess
import sys

import numpy as np
import pytest

from measure import mrd
from measure.table import MeasureError

KNOWN = dict(VT=0.6, BETA=16e-6, N=1.36, THETA=-0.28, THETA2=0.11, M=4.0)
CASE_VT = 0.68


def reference_current(gate, drain, params):
    overdrive = gate - params["VT"]
    effective = drain / (1 + (drain * params["N"] / overdrive) ** params["M"]) ** (1 / params["M"])
    mobility = 1 + params["THETA"] * overdrive + params["THETA2"] * overdrive ** 2
    return params["BETA"] * (overdrive - params["N"] * effective / 2) * effective / mobility


def window_grid(params=KNOWN):
    gate = np.concatenate([mrd.window(CASE_VT)] * len(mrd.FIT_DRAINS))
    drain = np.repeat(mrd.FIT_DRAINS, len(mrd.window(CASE_VT)))
    return gate, drain, reference_current(gate, drain, params)


# DEVICE EQUATION
def test_current_deep_in_triode_and_in_saturation():
    plain = dict(VT=0.6, BETA=20e-6, N=1.3, THETA=0.0, THETA2=0.0, M=200.0)

    # V_OV = 1 V: 0.1 V of drain is far below V_DSAT, 1.5 V far above
    assert mrd.drain_current(1.6, 0.1, plain) == pytest.approx(20e-6 * (1 - 0.065) * 0.1, rel=1e-9)
    assert mrd.drain_current(1.6, 1.5, plain) == pytest.approx(20e-6 / (2 * 1.3), rel=1e-9)


def test_mobility_terms_divide_the_current():
    plain = dict(VT=0.6, BETA=20e-6, N=1.3, THETA=0.0, THETA2=0.0, M=200.0)
    reduced = dict(plain, THETA=0.1, THETA2=0.05)
    ratio = mrd.drain_current(1.6, 0.1, reduced) / mrd.drain_current(1.6, 0.1, plain)
    assert ratio == pytest.approx(1 / 1.15)


def test_current_matches_reference_and_is_zero_below_threshold():
    gate = np.array([0.5, 1.2, 1.5, 2.1])
    drain = np.array([0.4, 0.3, 1.3, 0.45])
    current = mrd.drain_current(gate, drain, KNOWN)
    assert current[0] == 0
    assert current[1:] == pytest.approx(reference_current(gate[1:], drain[1:], KNOWN), rel=1e-12)


def test_edge_removed_gives_the_plain_triode_current():
    assert mrd.drain_current(1.2, 0.4, KNOWN, edge=False) == pytest.approx(
        16e-6 * (0.6 - 1.36 * 0.2) * 0.4 / (1 - 0.28 * 0.6 + 0.11 * 0.36))


@pytest.mark.parametrize("params, message", [
    ({name: value for name, value in KNOWN.items() if name != "THETA2"}, "THETA2 missing"),
    (dict(KNOWN, BETA=-1e-6), "must be positive"),
    (dict(KNOWN, N=float("nan")), "not all finite"),
])
def test_current_rejects_bad_parameters(params, message):
    with pytest.raises(MeasureError, match=message):
        mrd.drain_current(1.2, 0.4, params)


def test_current_rejects_negative_drain():
    with pytest.raises(MeasureError, match="negative"):
        mrd.drain_current(1.2, -0.1, KNOWN)


# FIT
def test_fit_recovers_known_parameters():
    params = mrd.fit(*window_grid())
    assert params == pytest.approx(KNOWN, rel=1e-5, abs=1e-7)


def test_fit_follows_a_doubled_beta():
    gate, drain, current = window_grid()
    params = mrd.fit(gate, drain, 2 * current)
    assert params["BETA"] == pytest.approx(2 * KNOWN["BETA"], rel=1e-5)
    assert params["VT"] == pytest.approx(KNOWN["VT"], abs=1e-6)
    assert mrd.residual_pct(gate, drain, current, dict(KNOWN, BETA=2 * KNOWN["BETA"])) > 50


@pytest.mark.parametrize("theta", [0.1, -0.1])
def test_fit_keeps_the_sign_of_theta(theta):
    known = dict(KNOWN, THETA=theta, THETA2=0.0)
    params = mrd.fit(*window_grid(known))
    assert params["THETA"] == pytest.approx(theta, abs=1e-5)
    assert params["THETA2"] == pytest.approx(0, abs=1e-5)


def test_residual_takes_the_worst_drain_in_either_order():
    gate, drain, current = window_grid()
    for first in (True, False):
        bent = current.copy()
        chosen = drain == (mrd.FIT_DRAINS[0] if first else mrd.FIT_DRAINS[-1])
        span = np.ptp(current[chosen])
        bent[np.flatnonzero(chosen)[50]] += 0.01 * span
        bent[np.flatnonzero(~chosen)[50]] += 0.002 * span
        assert mrd.residual_pct(gate, drain, bent, KNOWN) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda g, d, i: (g[:10], d[:10], i[:10]), "at least 24"),
    (lambda g, d, i: (g, d, np.where(np.arange(len(i)) == 7, np.nan, i)), "not finite"),
    (lambda g, d, i: (g, np.full_like(d, 0.4), i), "two drain voltages"),
    (lambda g, d, i: (np.full_like(g, 1.5), d, i), "does not vary"),
    (lambda g, d, i: (g, d, -i), "must be positive"),
    (lambda g, d, i: (g, d, i[:-1]), "differ in length"),
])
def test_fit_rejects_bad_input(change, message):
    with pytest.raises(MeasureError, match=message):
        mrd.fit(*change(*window_grid()))


def test_fit_fails_when_it_cannot_converge():
    with pytest.raises(MeasureError, match="did not converge"):
        mrd.fit(*window_grid(), evaluations=3)


def test_fit_fails_on_a_residual_beyond_its_limit():
    gate, drain, current = window_grid()
    ripple = 0.03 * np.ptp(current) * np.sin(40 * gate)
    with pytest.raises(MeasureError, match="worst residual"):
        mrd.fit(gate, drain, current + ripple)


# DEVIATION AND ITS PARTS
def test_square_law_gives_the_known_deviation_all_from_the_edge():
    # Saturated over the whole window, so I = BETA V_OV^2 / 2N. For 101 points over 1 V the best-fit
    # line leaves 0.25 - 0.085 V^2 at the ends against a span of 2 x 0.97 V^2.
    square = dict(VT=0.5, BETA=20e-6, N=1.3, THETA=0.0, THETA2=0.0, M=400.0)
    parts = mrd.deviation_parts(square, vt=0.5, drain=1.5)
    expected = 100 * (0.25 - 0.085) / 1.94
    assert parts["total"] == pytest.approx(expected, rel=1e-6)
    assert parts["edge"] == pytest.approx(expected, rel=1e-6)
    assert parts["mobility"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("theta, end_sign", [(0.1, -1), (-0.1, 1)])
def test_mobility_part_bends_with_the_sign_of_theta(theta, end_sign):
    triode = dict(VT=0.5, BETA=20e-6, N=1.3, THETA=theta, THETA2=0.0, M=400.0)
    gate = mrd.window(0.5)
    curves = mrd.deviation_curves(triode, gate, drain=0.05)
    assert np.max(np.abs(curves["edge"])) < 1e-9
    assert np.sign(curves["mobility"][[0, -1]]).tolist() == [end_sign, end_sign]
    assert np.sign(curves["mobility"][50]) == -end_sign
    assert curves["total"] == pytest.approx(curves["mobility"])


def test_parts_add_up_to_the_whole():
    curves = mrd.deviation_curves(KNOWN, mrd.window(CASE_VT))
    assert curves["edge"] + curves["mobility"] == pytest.approx(curves["total"])
    assert np.max(np.abs(curves["edge"])) > 0.1
    assert np.max(np.abs(curves["mobility"])) > 0.1


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert mrd.worst([0.2, -0.5, 0.1]) == 0.5
    assert mrd.worst([0.1, -0.5, 0.2][::-1]) == 0.5
    assert mrd.worst([-0.1, 0.3]) == mrd.worst([0.3, -0.1]) == 0.3


# POST SCRIPT
def test_main_on_good_case(run_main):
    figures, _ = run_main(mrd.main, "mrd/good")
    top = reference_current(CASE_VT + 1.47, 0.4, KNOWN)
    bottom = reference_current(CASE_VT + 0.47, 0.4, KNOWN)
    assert figures["id_top_ua"] == pytest.approx(1e6 * top, rel=1e-6)
    assert figures["id_bottom_ua"] == pytest.approx(1e6 * bottom, rel=1e-6)
    assert figures["model_vt_v"] == pytest.approx(0.6, abs=1e-5)
    assert figures["model_beta_ua_per_v2"] == pytest.approx(16, rel=1e-4)
    assert figures["model_theta_per_v"] == pytest.approx(-0.28, abs=1e-4)
    assert figures["model_theta2_per_v2"] == pytest.approx(0.11, abs=1e-4)
    assert figures["model_residual_pct"] < 1e-3
    assert figures["model_inl_pct"] == pytest.approx(figures["inl_400mv_pct"], rel=1e-4)
    assert figures["inl_1300mv_pct"] > 5 * figures["inl_400mv_pct"]


def test_script_prints_every_figure(run_script):
    result = run_script("mrd", "mrd/good")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:3] == ["id_top_ua", "id_bottom_ua", "gain_ua_per_v"]
    assert {"edge_pct", "mobility_pct", "model_m", "inl_1300mv_pct"} <= set(names)


@pytest.mark.parametrize("case, message", [
    ("mrd/no_output", "mrd_output.txt: file missing"),
    ("mrd/garbled", "is not a number"),
    ("mrd/no_saturated", "0 window points at 1.3 V"),
    ("mrd/absent", "not a folder"),
])
def test_script_fails_on_bad_case(run_script, case, message):
    result = run_script("mrd", case)
    assert result.returncode != 0
    assert message in result.stderr


# RECORDED TABLES
def test_record_reads_back_with_its_command_line(cases):
    table = mrd.read_record(cases / "mrd/record/tt_transfer.txt")
    assert table.names == ["gate", "drain", "current", "vt"]
    assert mrd.threshold(table) == pytest.approx(CASE_VT)
    assert mrd.fit_table(table) == pytest.approx(KNOWN, rel=1e-3, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("no_command.txt", "no first line naming the command"),
    ("garbled.txt", "not a number"),
    ("absent.txt", "file missing"),
])
def test_record_rejects_bad_table(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        mrd.read_record(cases / "mrd/record" / name)


def test_record_copies_a_run_with_its_command(cases, tmp_path):
    mrd.record(cases / "mrd/good", tmp_path, "ss_hot")
    transfer = mrd.read_record(tmp_path / "ss_hot_transfer.txt")
    first = (tmp_path / "ss_hot_transfer.txt").read_text().splitlines()[0]
    assert "--corner ss_hot" in first and first.startswith("# make design-note")
    assert mrd.curve(transfer, 0.4, CASE_VT)[1] == pytest.approx(
        reference_current(mrd.window(CASE_VT), 0.4, KNOWN), rel=1e-6)
    assert len(mrd.read_record(tmp_path / "ss_hot_output.txt")) > 0


# DESIGN NOTE PLOT
def test_plot_script_writes_pictures_and_parameters(cases, tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    for corner in mrd.CORNERS:
        for kind in ("transfer", "output"):
            shutil.copy(cases / f"mrd/record/tt_{kind}.txt", runs / f"{corner}_{kind}.txt")
    script = cases.parents[1] / "doc" / "design_note_plot.py"
    result = subprocess.run([sys.executable, str(script), str(runs), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "design_note_region.png").stat().st_size > 10000
    assert (tmp_path / "design_note_split.png").stat().st_size > 10000
    lines = (runs / "parameters.txt").read_text().splitlines()
    assert lines[0].startswith("# make design-note")
    ss_cold = dict(zip(lines[1].split(), lines[4].split()))
    assert ss_cold["corner"] == "ss_cold"
    assert float(ss_cold["VT"]) == pytest.approx(0.6, abs=1e-3)
    assert float(ss_cold["THETA"]) == pytest.approx(-0.28, abs=1e-2)


def test_plot_script_fails_on_a_missing_corner(cases, tmp_path):
    shutil.copy(cases / "mrd/record/tt_transfer.txt", tmp_path / "tt_transfer.txt")
    script = cases.parents[1] / "doc" / "design_note_plot.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path), str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "tt_output.txt: file missing" in result.stderr
