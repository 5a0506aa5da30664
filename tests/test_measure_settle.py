import numpy as np
import pytest

from measure import settle
from measure.settle import settle_time, window_mean
from measure.table import MeasureError

TAU = 300e-9
EDGE = 2e-6
END = 8e-6
TRUE_SETTLING = TAU * np.log(1000)  # 2.072 us


def single_pole(step=1.0, tau=TAU, spacing=5e-9):
    t = np.arange(0, END + spacing / 2, spacing)
    v = np.where(t < EDGE, 0.0, step * (1 - np.exp(-(t - EDGE) / tau)))
    return t, v


def test_single_pole_rising():
    t, v = single_pole()
    assert settle_time(t, v, EDGE, END) == pytest.approx(TRUE_SETTLING, rel=1e-2)


def test_single_pole_falling():
    t, v = single_pole(step=-0.7)
    assert settle_time(t, 1.2 + v, EDGE, END) == pytest.approx(TRUE_SETTLING, rel=1e-2)


def test_coarse_samples_are_interpolated():
    t, v = single_pole(spacing=50e-9)
    assert settle_time(t, v, EDGE, END) == pytest.approx(TRUE_SETTLING, rel=1e-2)


def test_final_value_from_a_held_signal_gives_a_short_figure():
    # A signal frozen 2.25 us after the edge has its final value short by exp(-7.5) of the step.
    # The band then closes early and the figure reads about 6% short.
    t, v = single_pole()
    hold = EDGE + 2.25e-6
    held = np.where(t < hold, v, np.interp(hold, t, v))
    residue = np.exp(-2.25e-6 / TAU)
    expected_short = -TAU * np.log(1e-3 * (1 - residue) + residue)

    short = settle_time(t, held, EDGE, END)
    assert short == pytest.approx(expected_short, rel=1e-2)
    assert short < 0.95 * TRUE_SETTLING

    # The real record is still moving at 2.25 us, and the last 1 us average finds the true final value
    assert settle_time(t, v, EDGE, END) == pytest.approx(TRUE_SETTLING, rel=1e-2)


def test_window_mean_is_time_weighted():
    t = np.array([0.0, 1.0, 1.1, 3.0])
    v = np.array([0.0, 1.0, 1.1, 3.0])
    assert window_mean(t, v, 0.5, 2.5) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="outside the record"):
        window_mean(t, v, 2.5, 3.5)


def test_unsettled_step_fails():
    t, v = single_pole(tau=3e-6)
    ramp = v + 0.1 * np.clip(t - EDGE, 0, None) / 1e-6
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, ramp, EDGE, END)


def test_flat_signal_fails():
    t, _ = single_pole()
    with pytest.raises(MeasureError, match="no step"):
        settle_time(t, np.full_like(t, 0.4), EDGE, END)


def test_edge_too_early_for_initial_window_fails():
    t, v = single_pole()
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(t, v, 0.1e-6, END)


@pytest.mark.parametrize("case, slow_step", [("settle/good", 0), ("settle/fast_first", 1)])
def test_main_reports_worst_step(run_main, case, slow_step):
    figures, _ = run_main(settle.main, case)
    fast_step = 1 - slow_step
    assert set(figures) == {"settle_us", "settle_step0_us", "settle_step1_us"}
    assert figures["settle_us"] == pytest.approx(0.3 * np.log(1000), rel=1e-2)
    assert figures[f"settle_step{slow_step}_us"] == figures["settle_us"]
    assert figures[f"settle_step{fast_step}_us"] == pytest.approx(0.2 * np.log(1000), rel=1e-2)


def test_script_fails_without_edges(run_script):
    result = run_script("settle", "settle/no_edges")
    assert result.returncode != 0
    assert "settle_edges.txt" in result.stderr
    assert len(result.stderr.splitlines()) == 1
