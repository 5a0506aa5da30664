import pytest

from flow import run as flow_run
from flow.run import check_constraints, collect, drc_markers, route_violations, timing_figures
from measure.table import MeasureError


def test_clean_run(cases):
    figures = collect(cases / "flow/clean")
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(27.15)
    assert figures["hold_slack_ns"] == pytest.approx(0.13)
    assert figures["setup_slack_fast_ns"] == pytest.approx(28.68)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.37)


def test_counts_add_and_worst_corner_swaps(cases):
    figures = collect(cases / "flow/violations")
    assert (figures["route_violations"], figures["antenna_violations"], figures["drc_violations"]) == (3, 2, 5)
    assert figures["max_fanout_violations"] == 1
    assert figures["violations"] == 11
    assert figures["setup_slack_ns"] == pytest.approx(12.25)
    assert figures["hold_slack_ns"] == pytest.approx(-0.05)


def test_slack_of_each_corner(cases):
    slack, antenna = timing_figures(cases / "flow/violations/timing/figures.txt")
    assert slack["setup"] == pytest.approx({"slow": 30.5, "fast": 12.25})
    assert slack["hold"] == pytest.approx({"slow": -0.05, "fast": 0.2})
    assert antenna == 2


@pytest.mark.parametrize("case, message", [
    ("no_corner", "no hold slack at fast"),
    ("no_path", "no timed setup path at fast"),
    ("garbled", "line 3 not understood"),
    ("repeated", "setup at slow given twice"),
    ("unknown_corner", "line 3 not understood"),
    ("no_antenna", "no antenna count"),
    ("unconstrained", "47 unconstrained endpoints"),
    ("no_route_count", "no count of detailed-route violations"),
    ("route_text", "no count of detailed-route violations"),
    ("cut_drc", "drc.lyrdb: unreadable"),
    ("other_cell", "checked cell 'gcd'"),
    ("no_fanout_count", "no count of max_fanout violations"),
])
def test_bad_run_fails(cases, case, message):
    with pytest.raises(MeasureError, match=message):
        collect(cases / f"flow/{case}")


def test_missing_files_fail(tmp_path):
    for reader in (route_violations, drc_markers, timing_figures, check_constraints):
        with pytest.raises(MeasureError, match="file missing"):
            reader(tmp_path / "absent")


def test_script_without_flow_fails(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow_run.run(flow_run.main) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_failed_flow_fails(cases, monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(cases / "flow/failing_flow"))
    monkeypatch.setattr(flow_run, "WORK", tmp_path / "work")
    assert flow_run.run(flow_run.main) == 1
    captured = capsys.readouterr()
    assert "make stopped with exit code 2" in captured.err
    assert "global routing overflow" in captured.err
    assert captured.out == ""
