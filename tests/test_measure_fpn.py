import numpy as np
import pytest

from measure import fpn
from measure.fpn import gain_spread_pct
from measure.table import MeasureError


def test_gain_spread_known_answer():
    gains = np.where(np.arange(16) % 2 == 0, 1.02, 0.98)
    assert gain_spread_pct(gains) == pytest.approx(2 * np.sqrt(16 / 15))


def test_gain_spread_uses_sample_deviation():
    assert gain_spread_pct([0.9, 1.1]) == pytest.approx(100 * np.sqrt(0.02))
    assert gain_spread_pct([-0.9, -1.1]) == pytest.approx(100 * np.sqrt(0.02))


def test_gain_spread_rejects_single_gain():
    with pytest.raises(MeasureError):
        gain_spread_pct([1.0])


def test_fpn_main_on_good_case(run_main):
    figures, _ = run_main(fpn.main, "fpn/good")
    assert figures["gain_fpn_pct"] == pytest.approx(2 * np.sqrt(16 / 15), rel=1e-5)
    assert figures["gain_mean_v_per_v"] == pytest.approx(1.0)


def test_fpn_script_fails_on_missing_pixel(run_script):
    result = run_script("fpn", "fpn/no_column")
    assert result.returncode != 0
    assert "no column 'z7'" in result.stderr
