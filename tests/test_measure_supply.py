import numpy as np
import pytest

from measure import supply
from measure.supply import mean_currents, source_name, total_current
from measure.table import MeasureError


@pytest.mark.parametrize("vector, name", [
    ("i(vdda)", "vdda"),
    ("i(vvref)", "vvref"),
    ("i(v.xdut.vbias)", "vxdutvbias"),
    ("vddl#branch", "vddl"),
])
def test_source_name(vector, name):
    assert source_name(vector) == name


def test_mean_over_last_microsecond():
    t = np.linspace(0, 5e-6, 51)
    ramp = 10e-6 * t / 1e-6  # 10 uA per us
    start = np.where(t < 3e-6, 1e-3, -20e-6)
    means = mean_currents(t, {"ramp": ramp, "start": start})
    assert means["ramp"] == pytest.approx(45e-6)
    assert means["start"] == pytest.approx(-20e-6)


def test_total_adds_magnitudes():
    assert total_current({"vdda": -100e-6, "vddl": -20e-6, "vvref": 5e-6}) == pytest.approx(125e-6)


def test_short_record_fails():
    t = np.linspace(0, 0.5e-6, 6)
    with pytest.raises(MeasureError, match="outside the record"):
        mean_currents(t, {"vdda": np.ones(6)})


def test_main_on_good_case(run_main):
    figures, _ = run_main(supply.main, "supply/good")
    assert figures == pytest.approx({
        "idd_ua": 125.0,
        "idd_vdda_ua": 100.0,
        "idd_vddl_ua": 20.0,
        "idd_vvref_ua": 5.0,
    }, rel=1e-4)


def test_script_fails_on_empty_file(run_script):
    result = run_script("supply", "supply/empty")
    assert result.returncode != 0
    assert "supply.txt: empty file" in result.stderr
