import numpy as np
import pytest

from measure.records import gain_difference_pct, read_parameters, row_gains, spread_pct, verdict
from measure.table import MeasureError


# PARAMETERS

def test_read_parameters_known_values(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("VT 0.6065\nBETA 1.648e-05\n\n")
    assert read_parameters(path) == {"VT": 0.6065, "BETA": 1.648e-05}


@pytest.mark.parametrize("text, message", [
    ("", "no parameters"),
    ("VT\n", "not 'NAME value'"),
    ("VT 0.6 extra\n", "not 'NAME value'"),
    ("VT zero\n", "not a number"),
])
def test_read_parameters_garbled_fails(tmp_path, text, message):
    path = tmp_path / "model_parameters.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_parameters(path)


def test_read_parameters_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_parameters(tmp_path / "none.txt")


# GAINS

def test_row_gains_known_slopes_in_both_modes():
    drop = np.tile([0.1, 0.5, 0.9], 4)
    mode = np.repeat([1, 1, 0, 0], 3)
    row = np.repeat([0, 15, 0, 15], 3)
    slope = np.repeat([0.83, 0.83, 0.81, 0.73], 3)
    gains = row_gains(mode, row, drop, slope * drop + 0.002)
    assert gains[(1, 0)] == pytest.approx(0.83)
    assert gains[(0, 15)] == pytest.approx(0.73)
    assert gains[(0, 0)] == pytest.approx(0.81)


def test_gain_difference_in_both_orders():
    assert gain_difference_pct(0.81, 0.73) == pytest.approx(100 * 0.08 / 0.77)
    assert gain_difference_pct(0.73, 0.81) == pytest.approx(gain_difference_pct(0.81, 0.73))


def test_gain_difference_of_zero_gains_fails():
    with pytest.raises(MeasureError, match="zero"):
        gain_difference_pct(0.0, 0.0)


def test_spread_known_answer():
    assert spread_pct([0.9, 1.0, 1.1]) == pytest.approx(10.0)
    assert spread_pct([1.1, 1.0, 0.9]) == pytest.approx(10.0)


def test_spread_needs_two_rows():
    with pytest.raises(MeasureError, match="fewer than two"):
        spread_pct([0.8])


def test_verdict_sides():
    assert verdict(0.4, 0.5) == "met"
    assert verdict(0.6, 0.5) == "MISSED"
    assert verdict(0.6, 0.5, below=False) == "met"
