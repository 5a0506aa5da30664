import pytest

from measure import readout
from measure.readout import row_fault, row_match_pct
from measure.table import MeasureError


def test_row_match_known_answer():
    assert row_match_pct(0.500, 0.501) == pytest.approx(100 * 0.001 / 0.5005)
    assert row_match_pct(0.501, 0.500) == pytest.approx(100 * 0.001 / 0.5005)


def test_row_fault():
    assert row_fault(0, 0.5, 0.5) is None
    assert row_fault(15, 0.25, 0.5) is None
    assert "below half" in row_fault(15, 0.249, 0.5)
    assert "not positive" in row_fault(0, -0.01, 0.5)
    with pytest.raises(MeasureError):
        row_fault(0, 0.5, 0.0)


def test_main_on_good_case(run_main):
    figures, error = run_main(readout.main, "readout/good")
    assert figures == pytest.approx({
        "cds_row0_mv": 500.0,
        "cds_row15_mv": 501.0,
        "row_match_pct": 100 * 0.001 / 0.5005,
    }, rel=1e-4)
    assert error == ""


@pytest.mark.parametrize("case, bad_row, good_row, reason", [
    ("readout/low_row", 15, 0, "below half"),
    ("readout/low_first", 0, 15, "below half"),
    ("readout/negative", 0, 15, "not positive"),
])
def test_failed_row_gives_no_figure(run_script, case, bad_row, good_row, reason):
    result = run_script("readout", case)
    assert result.returncode == 0
    assert "row_match_pct" not in result.stdout
    assert f"cds_row{bad_row}_mv" in result.stdout
    assert f"cds_row{good_row}_mv" in result.stdout
    assert f"row {bad_row}: " in result.stderr and reason in result.stderr
    assert f"row {good_row}: " not in result.stderr


def test_script_fails_on_three_rows(run_script):
    result = run_script("readout", "readout/three_rows")
    assert result.returncode != 0
    assert "exactly two" in result.stderr
