import numpy as np
import pytest

from measure import linearity
from measure.linearity import inl_pct, line_fit, slope
from measure.table import MeasureError


def test_line_fit_known_line():
    x = np.linspace(0.5, 1.5, 11)
    gain, offset = line_fit(x, 0.3 - 0.8 * x)
    assert gain == pytest.approx(-0.8)
    assert offset == pytest.approx(0.3)
    assert slope(x, 2 * x) == pytest.approx(2)


def test_inl_of_quadratic_bow():
    # Five points on [-1, 1]: the fit absorbs the mean of u^2 (0.5), leaving c/2 at the ends and middle
    u = np.linspace(-1, 1, 5)
    bow = 0.04
    y = 1.0 * u + bow * u ** 2
    assert inl_pct(u, y) == pytest.approx(100 * (bow / 2) / 2.0)


def test_inl_independent_of_gain_sign_and_offset():
    u = np.linspace(-1, 1, 5)
    rising = inl_pct(u, 0.5 * u + 0.01 * u ** 2)
    falling = inl_pct(u, 3.0 - 0.5 * u + 0.01 * u ** 2)
    assert rising == pytest.approx(100 * 0.005 / 1.0)
    assert falling == pytest.approx(rising)


def test_inl_of_straight_line_is_zero():
    x = np.linspace(0, 1, 7)
    assert inl_pct(x, 0.7 * x + 0.1) == pytest.approx(0, abs=1e-9)


def test_inl_rejects_flat_and_short_data():
    with pytest.raises(MeasureError, match="flat"):
        inl_pct(np.arange(4.0), np.ones(4))
    with pytest.raises(MeasureError, match="at least 3"):
        inl_pct(np.arange(2.0), np.arange(2.0))


def test_main_on_good_case(run_main):
    figures, _ = run_main(linearity.main, "linearity/good")
    assert figures == pytest.approx({"inl_pct": 0.625, "gain_v_per_v": 0.8})


def test_script_prints_figures(run_script):
    result = run_script("linearity", "linearity/good")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["inl_pct = 0.625", "gain_v_per_v = 0.8"]


@pytest.mark.parametrize("case, message", [
    ("linearity/no_column", "no column 'cds'"),
    ("linearity/garbled", "is not a number"),
    ("linearity/short", "2 rows"),
    ("linearity/absent", "not a folder"),
    ("supply/good", "linearity.txt: file missing"),
])
def test_script_fails_on_bad_case(run_script, case, message):
    result = run_script("linearity", case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert message in result.stderr
