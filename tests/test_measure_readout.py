import math

import numpy as np
import pytest

from measure import readout
from measure.readout import ready_time, row_fault, row_match_pct
from measure.table import MeasureError

SETTLED = 0.5e-6 * math.log(0.5 / 0.010)  # X from 0.5 V off its idle value, 0.5 us time constant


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
        "ready_us": SETTLED * 1e6,
    }, rel=1e-3)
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


# POWER-UP READY TIME

def settling(sign=1, bump=0.0):
    time = np.arange(0, 9e-6, 10e-9)
    x = 0.4 + sign * 0.5 * np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6)
    x = np.where(time < 1e-6, 0.0, x)
    x = np.where((time >= 5e-6) & (time <= 5.5e-6), x + bump, x)
    return time, x


def test_ready_known_answer_both_signs():
    assert ready_time(*settling(+1), 1e-6, 8e-6) == pytest.approx(SETTLED, rel=1e-3)
    assert ready_time(*settling(-1), 1e-6, 8e-6) == pytest.approx(SETTLED, rel=1e-3)


def test_ready_takes_the_last_excursion():
    assert ready_time(*settling(bump=0.020), 1e-6, 8e-6) == pytest.approx(4.5e-6, abs=0.02e-6)
    assert ready_time(*settling(bump=-0.020), 1e-6, 8e-6) == pytest.approx(4.5e-6, abs=0.02e-6)
    assert ready_time(*settling(bump=0.008), 1e-6, 8e-6) == pytest.approx(SETTLED, rel=1e-3)


def test_ready_counts_from_supply_up():
    time, x = settling()
    assert ready_time(time + 2e-6, x, 3e-6, 10e-6) == pytest.approx(SETTLED, rel=1e-3)


def test_ready_of_a_quiet_record_is_zero():
    time = np.arange(0, 9e-6, 10e-9)
    assert ready_time(time, np.full_like(time, 0.4), 1e-6, 8e-6) == 0.0


@pytest.mark.parametrize("supply_up, first_command", [(1e-6, 10e-6), (8e-6, 1e-6)])
def test_ready_rejects_a_short_record_or_swapped_times(supply_up, first_command):
    with pytest.raises(MeasureError):
        ready_time(*settling(), supply_up, first_command)


@pytest.mark.parametrize("case, reason", [
    ("readout/no_record", "readout_x.txt: file missing"),
    ("readout/garbled_record", "is not a number"),
])
def test_script_fails_without_a_good_record(run_script, case, reason):
    result = run_script("readout", case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "ready_us" not in result.stdout
