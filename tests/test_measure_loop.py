import numpy as np
import pytest
from scipy.optimize import brentq

from measure import loop
from measure.loop import loop_figures, phase_margin
from measure.table import MeasureError

FREQUENCY = np.logspace(0, 9, 9 * 50 + 1)
DC_GAIN = 1000.0
POLE = 1e3
SECOND_POLE = 2e6


def loop_gain(poles, dc_gain=DC_GAIN, f=FREQUENCY):
    t = np.full(len(f), dc_gain, dtype=complex)
    for pole in poles:
        t /= 1 + 1j * f / pole
    return t


def two_pole_answer(dc_gain, first, second):
    # |T| = 1 solved as a quadratic in f^2
    b = first ** 2 + second ** 2
    c = (1 - dc_gain ** 2) * first ** 2 * second ** 2
    ugf = np.sqrt((-b + np.sqrt(b ** 2 - 4 * c)) / 2)
    margin = 180 - np.degrees(np.arctan(ugf / first) + np.arctan(ugf / second))
    return ugf, margin


def test_one_pole():
    ugf, margin, a0_db = loop_figures(FREQUENCY, loop_gain([POLE]))
    root = np.sqrt(DC_GAIN ** 2 - 1)
    assert ugf == pytest.approx(POLE * root, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(root)), abs=0.05)
    assert a0_db == pytest.approx(60, abs=1e-3)


def test_two_pole():
    ugf, margin, _ = loop_figures(FREQUENCY, loop_gain([POLE, SECOND_POLE]))
    expected_ugf, expected_margin = two_pole_answer(DC_GAIN, POLE, SECOND_POLE)
    assert expected_margin == pytest.approx(65.6, abs=0.1)
    assert ugf == pytest.approx(expected_ugf, rel=2e-3)
    assert margin == pytest.approx(expected_margin, abs=0.1)


def test_phase_unwrapped_past_minus_180():
    # Three poles put the phase below -180 degrees before the crossing, so the margin is negative
    poles = [1e3, 1e5, 1e5]
    crossing = brentq(lambda f: abs(loop_gain(poles, f=np.array([f]))[0]) - 1, 1e3, 1e7)
    expected = 180 - sum(np.degrees(np.arctan(crossing / pole)) for pole in poles)
    margin = phase_margin(FREQUENCY, loop_gain(poles))
    assert expected < -30
    assert margin == pytest.approx(expected, abs=0.1)


def test_coarse_grid_still_close():
    f = np.logspace(0, 9, 9 * 20 + 1)
    ugf, margin, _ = loop_figures(f, loop_gain([POLE, SECOND_POLE], f=f))
    expected_ugf, expected_margin = two_pole_answer(DC_GAIN, POLE, SECOND_POLE)
    assert ugf == pytest.approx(expected_ugf, rel=1e-2)
    assert margin == pytest.approx(expected_margin, abs=0.3)


@pytest.mark.parametrize("t, message", [
    (loop_gain([POLE], dc_gain=0.5), "starts below 1"),
    (loop_gain([], dc_gain=10), "never falls to 1"),
    (loop_gain([POLE], dc_gain=-DC_GAIN), "not positive"),
])
def test_bad_loop_gain_fails(t, message):
    with pytest.raises(MeasureError, match=message):
        loop_figures(FREQUENCY, t)


def test_main_on_good_case(run_main):
    figures, _ = run_main(loop.main, "loop/good")
    _, expected_plain = two_pole_answer(DC_GAIN, POLE, SECOND_POLE)
    assert set(figures) == {"pm_deg", "ugf_mhz", "a0_db", "pm_plain_deg", "ugf_plain_mhz", "a0_plain_db"}
    assert figures["pm_deg"] == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(DC_GAIN ** 2 - 1))), abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=1e-2)
    assert figures["a0_db"] == pytest.approx(60, abs=1e-3)
    assert figures["pm_plain_deg"] == pytest.approx(expected_plain, abs=0.3)
    assert figures["a0_plain_db"] == pytest.approx(60, abs=1e-3)


@pytest.mark.parametrize("case, message", [
    ("loop/no_plain", "loop_plain.txt: file missing"),
    ("loop/no_crossing", "loop_plain.txt: loop gain: |T| = 0.5"),
])
def test_script_fails_on_bad_case(run_script, case, message):
    result = run_script("loop", case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
