import numpy as np
import pytest

from measure import rowgain
from measure.linearity import slope
from measure.table import MeasureError

def test_row_gain_pair_with_known_slopes():
    vpd = np.linspace(1.0, 2.0, 5)
    first = slope(vpd, 2.5 - 1.00 * vpd)
    last = slope(vpd, 2.4 - 0.98 * vpd)
    assert first == pytest.approx(-1.00)
    assert last == pytest.approx(-0.98)
    assert rowgain.gain_diff_pct(first, last) == pytest.approx(100 * 0.02 / 0.99)


def test_gain_difference_is_symmetric_and_positive():
    assert rowgain.gain_diff_pct(0.9, 1.1) == pytest.approx(20)
    assert rowgain.gain_diff_pct(1.1, 0.9) == pytest.approx(20)
    assert rowgain.gain_diff_pct(-0.9, -1.1) == pytest.approx(20)


def test_gain_difference_rejects_zero_mean():
    with pytest.raises(MeasureError):
        rowgain.gain_diff_pct(1.0, -1.0)


def test_rowgain_main_on_good_case(run_main):
    figures, _ = run_main(rowgain.main, "rowgain/good")
    assert figures == pytest.approx({
        "gain_diff_pct": 100 * 0.02 / 0.99,
        "gain_row0_v_per_v": -1.0,
        "gain_row15_v_per_v": -0.98,
    }, rel=1e-5)


def test_rowgain_script_fails_on_missing_column(run_script):
    result = run_script("rowgain", "rowgain/no_column")
    assert result.returncode != 0
    assert "no column 'z15'" in result.stderr
