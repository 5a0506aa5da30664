import math

import numpy as np
import pytest

from measure.model import copy_fit, discharge_rates, error_pct, exposure_error_pct, mirror_pole, parameter_header
from measure.table import MeasureError

GATE = np.linspace(2.1, 1.1, 11)


# CONVEYOR COPY

def test_copy_fit_known_answer():
    pixel = np.arange(0.5e-6, 12e-6, 0.25e-6)
    ratio, excess = copy_fit(pixel, 3.92 * (pixel + 1.1e-6))
    assert ratio == pytest.approx(3.92, rel=1e-9)
    assert excess == pytest.approx(1.1e-6, rel=1e-6)


def test_copy_fit_sign_of_excess():
    pixel = np.arange(0.5e-6, 12e-6, 0.25e-6)
    assert copy_fit(pixel, 4 * (pixel - 0.4e-6))[1] == pytest.approx(-0.4e-6, rel=1e-6)


def test_copy_fit_rejects_a_broken_mirror():
    pixel = np.arange(0.5e-6, 12e-6, 0.25e-6)
    with pytest.raises(MeasureError, match="no mirror"):
        copy_fit(pixel, 0.1 * pixel)
    with pytest.raises(MeasureError, match="no mirror"):
        copy_fit(pixel, 1.0 * pixel)


def test_copy_fit_needs_points_in_the_window():
    with pytest.raises(MeasureError, match="at least 5"):
        copy_fit([0.1e-6, 0.2e-6, 12e-6], [0.1e-6, 0.2e-6, 12e-6])


# MIRROR POLE

def test_mirror_pole_known_power():
    excess = 1e-6
    tau_high = 70e-9
    tau_low = tau_high * ((10e-6 + excess) / (1.5e-6 + excess)) ** 0.6
    tau, shunt, power = mirror_pole(tau_low, tau_high, excess)
    assert (tau, shunt) == (tau_high, pytest.approx(11e-6))
    assert power == pytest.approx(0.6, rel=1e-9)


def test_mirror_pole_swapped_corners_give_a_negative_power():
    assert mirror_pole(70e-9, 160e-9, 1e-6)[2] < 0


def test_mirror_pole_rejects_a_missing_time_constant():
    with pytest.raises(MeasureError, match="not positive"):
        mirror_pole(0.0, 70e-9, 1e-6)


# PARAMETER HEADER

def test_parameter_header_lists_every_value():
    text = parameter_header({"VT": 0.68, "BETA": 5.9e-05})
    assert text == "`define MODEL_PARAMETERS .VT(0.68), .BETA(5.9e-05)\n"


def test_parameter_header_rejects_nan():
    with pytest.raises(MeasureError, match="BETA"):
        parameter_header({"VT": 0.68, "BETA": math.nan})


# COMPARISON

def test_error_known_answer():
    transistors = 0.65 * (GATE[0] - GATE)
    model = transistors.copy()
    model[4] += 0.0065
    assert error_pct(GATE, transistors, GATE, model) == pytest.approx(1.0, rel=1e-6)


def test_error_takes_the_worst_point_in_either_order():
    transistors = 0.65 * (GATE[0] - GATE)
    model = transistors.copy()
    model[2] -= 0.0013
    model[8] += 0.0039
    forward = error_pct(GATE, transistors, GATE, model)
    backward = error_pct(GATE[::-1], transistors[::-1], GATE[::-1], model[::-1])
    assert forward == pytest.approx(0.6, rel=1e-6)
    assert backward == pytest.approx(forward)


def test_error_full_scale_is_the_transistors_slope():
    transistors = 0.65 * (GATE[0] - GATE)
    doubled = 2 * transistors
    assert error_pct(GATE, transistors, GATE, doubled) == pytest.approx(100.0, rel=1e-6)
    assert error_pct(GATE, doubled, GATE, transistors) == pytest.approx(50.0, rel=1e-6)


def test_error_rejects_other_gate_levels():
    transistors = 0.65 * (GATE[0] - GATE)
    with pytest.raises(MeasureError, match="gate levels"):
        error_pct(GATE, transistors, GATE + 0.01, transistors)


@pytest.mark.parametrize("model_cds", [np.zeros(10), np.zeros(12)])
def test_error_rejects_curves_of_other_lengths(model_cds):
    with pytest.raises(MeasureError, match="lengths"):
        error_pct(GATE, 0.65 * GATE, GATE, model_cds)


def test_error_rejects_a_flat_curve():
    with pytest.raises(MeasureError, match="flat"):
        error_pct(GATE, np.zeros(11), GATE, np.zeros(11))


# EXPOSURE COMPARISON

def test_exposure_error_known_answer():
    drops = [0.01, 0.45, 0.9]
    transistors = np.array([0.008, 0.375, 0.745])
    model = transistors + [0.002, 0.002 + 0.0083, 0.002 - 0.0041]
    assert exposure_error_pct(drops, transistors, model, 0.83) == pytest.approx(1.0, rel=1e-6)


def test_exposure_error_worst_in_either_order():
    drops = [0.01, 0.45, 0.9]
    transistors = np.array([0.008, 0.375, 0.745])
    model = transistors + [0.0, -0.00166, 0.0083]
    forward = exposure_error_pct(drops, transistors, model, 0.83)
    swapped = exposure_error_pct(drops, transistors, transistors - (model - transistors), 0.83)
    assert forward == pytest.approx(1.0, rel=1e-6)
    assert swapped == pytest.approx(forward)


def test_exposure_error_ignores_a_common_offset():
    drops = [0.01, 0.45, 0.9]
    transistors = np.array([0.008, 0.375, 0.745])
    assert exposure_error_pct(drops, transistors, transistors + 0.05, 0.83) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("drops, full_scale, message", [
    ([0.01, 0.45], 0.83, "differ in length"),
    ([0.01, 0.02, 0.03], 0.83, "do not span"),
    ([0.01, 0.45, 0.9], 0.0, "not positive"),
])
def test_exposure_error_bad_input_fails(drops, full_scale, message):
    with pytest.raises(MeasureError, match=message):
        exposure_error_pct(drops, [0.0, 0.3, 0.7], [0.0, 0.3, 0.7], full_scale)


# STEADY LIGHT

def test_discharge_rates_known_answer():
    assert discharge_rates([0.0093, 0.465], 4.65e-6) == pytest.approx([0.002, 0.1], rel=1e-9)


@pytest.mark.parametrize("span", [0.0, -4.65e-6, float("nan")])
def test_discharge_rates_bad_span_fails(span):
    with pytest.raises(MeasureError, match="span"):
        discharge_rates([0.01, 0.4], span)
