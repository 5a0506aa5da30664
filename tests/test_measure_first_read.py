import pytest

from measure import first_read
from measure.first_read import first_read_pct
from measure.table import MeasureError


def test_known_answer_both_orders():
    assert first_read_pct(0.4, 0.5, 0.8) == pytest.approx(12.5)
    assert first_read_pct(0.5, 0.4, 0.8) == pytest.approx(12.5)
    assert first_read_pct(0.5, 0.5, 0.8) == 0


@pytest.mark.parametrize("full_scale", [0.0, -0.8])
def test_full_scale_must_be_positive(full_scale):
    with pytest.raises(MeasureError):
        first_read_pct(0.4, 0.5, full_scale)


@pytest.mark.parametrize("case", ["first_read/good", "first_read/second_low"])
def test_main_both_orders(run_main, case):
    figures, error = run_main(first_read.main, case)
    low, high = (400.0, 500.0) if case.endswith("good") else (500.0, 400.0)
    assert figures == pytest.approx({
        "cds_first_mv": low,
        "cds_second_mv": high,
        "first_read_pct": 12.5,
    }, rel=1e-6)
    assert error == ""


def test_failed_read_gives_no_figure(run_script):
    result = run_script("first_read", "first_read/failed_read")
    assert result.returncode == 0
    assert "first_read_pct" not in result.stdout
    assert "cds_second_mv" in result.stdout
    assert "read 2: " in result.stderr and "below half" in result.stderr
    assert "read 1: " not in result.stderr


@pytest.mark.parametrize("case, reason", [
    ("first_read/missing", "first_read.txt: file missing"),
    ("first_read/garbled", "is not a number"),
    ("first_read/swapped", "1 and 2 expected"),
    ("first_read/no_full_scale", "no column 'full_scale'"),
    ("first_read/zero_full_scale", "full scale 0 V is not positive"),
])
def test_script_fails_on_bad_input(run_script, case, reason):
    result = run_script("first_read", case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "first_read_pct" not in result.stdout
