import numpy as np
import pytest

from measure import noise
from measure.noise import cds_noise, held_noise, sampling_weight, total_noise
from measure.table import MeasureError

FREQUENCY = np.logspace(0, 9, 9 * 20 + 1)
BANDWIDTH = 1e9
WHITE = 1e-16  # V^2/Hz
CORNER = 1e5


def lorentzian_answer(level, corner, spacing):
    # Integral of level / (1 + (f/fc)^2) * 4 sin^2(pi f T) over all f
    return level * np.pi * corner * (1 - np.exp(-2 * np.pi * corner * spacing))


@pytest.mark.parametrize("dt", [1e-6, 0.7e-6, 3.3e-6])
def test_white_density(dt):
    psd = np.full_like(FREQUENCY, WHITE)
    assert cds_noise(FREQUENCY, psd, 1.0, dt) == pytest.approx(np.sqrt(2 * WHITE * BANDWIDTH), rel=1e-2)


def test_gain_refers_noise_back():
    psd = np.full_like(FREQUENCY, WHITE)
    unity = cds_noise(FREQUENCY, psd, 1.0, 1e-6)
    assert cds_noise(FREQUENCY, psd, 2.0, 1e-6) == pytest.approx(unity / 2)
    assert cds_noise(FREQUENCY, psd, -2.0, 1e-6) == pytest.approx(unity / 2)


@pytest.mark.parametrize("spacing", [0.2e-6, 1e-6, 5e-6])
def test_band_limited_density(spacing):
    psd = 1e-12 / (1 + (FREQUENCY / CORNER) ** 2)
    expected = np.sqrt(lorentzian_answer(1e-12, CORNER, spacing))
    assert cds_noise(FREQUENCY, psd, 1.0, spacing) == pytest.approx(expected, rel=1e-2)


def test_held_share_scales_window_noise():
    psd = 1e-12 / (1 + (FREQUENCY / CORNER) ** 2)
    expected = 0.5 * np.sqrt(lorentzian_answer(1e-12, CORNER, 2e-6)) / 0.8
    assert held_noise(FREQUENCY, psd, 0.8, 2e-6, 0.5) == pytest.approx(expected, rel=1e-2)
    with pytest.raises(MeasureError, match="negative"):
        held_noise(FREQUENCY, psd, 0.8, 2e-6, -0.5)


def test_weight_averaged_only_where_grid_is_coarse():
    dt = 1e-6
    weight = sampling_weight(FREQUENCY, dt)
    fine = FREQUENCY < 1e5
    coarse = FREQUENCY > 1e7
    np.testing.assert_allclose(weight[fine], 4 * np.sin(np.pi * FREQUENCY[fine] * dt) ** 2)
    assert np.all(weight[coarse] == 2)


def test_raw_weight_would_alias():
    # Guards the averaging. The bare weight, sampled on 20 points a decade, is off by about 25%.
    dt = 1e-6
    raw = WHITE * 4 * np.sin(np.pi * FREQUENCY * dt) ** 2
    aliased = np.sqrt(np.sum(0.5 * (raw[1:] + raw[:-1]) * np.diff(FREQUENCY)))
    correct = np.sqrt(2 * WHITE * BANDWIDTH)
    assert abs(aliased / correct - 1) > 0.1
    assert cds_noise(FREQUENCY, np.full_like(FREQUENCY, WHITE), 1.0, dt) == pytest.approx(correct, rel=1e-2)


def test_total_adds_in_quadrature():
    assert total_noise(3.0, 4.0) == pytest.approx(5.0)


@pytest.mark.parametrize("kwargs, message", [
    ({"gain": 0.0}, "gain is zero"),
    ({"dt": 0.0}, "not positive"),
    ({"psd": -np.ones(5)}, "negative"),
    ({"f": np.array([1.0, 10.0, 10.0, 100.0, 1000.0])}, "not strictly increasing"),
])
def test_bad_inputs_fail(kwargs, message):
    arguments = {"f": np.logspace(0, 4, 5), "psd": np.ones(5), "gain": 1.0, "dt": 1e-6}
    arguments.update(kwargs)
    with pytest.raises(MeasureError, match=message):
        cds_noise(**arguments)


def test_main_on_good_case(run_main):
    figures, _ = run_main(noise.main, "noise/good")
    cds = np.sqrt(2 * WHITE * BANDWIDTH) / 0.8 * 1e6
    held = 0.5 * np.sqrt(lorentzian_answer(1e-12, CORNER, 2e-6)) / 0.8 * 1e6
    assert figures["noise_cds_uv"] == pytest.approx(cds, rel=1e-2)
    assert figures["noise_held_uv"] == pytest.approx(held, rel=1e-2)
    assert figures["noise_uv"] == pytest.approx(np.hypot(cds, held), rel=1e-2)


def test_script_fails_without_params(run_script):
    result = run_script("noise", "noise/no_params")
    assert result.returncode != 0
    assert "noise_params.txt: file missing" in result.stderr


# DEVICE BREAKDOWN

def breakdown_answer(level):
    return np.sqrt(2 * level ** 2 * BANDWIDTH) / 0.8 * 1e6


def test_breakdown_on_good_case(run_main):
    figures, _ = run_main(noise.main, "noise/good")
    level = 1e-8
    assert figures["noise_mrd_uv"] == pytest.approx(breakdown_answer(level), rel=1e-2)
    assert figures["noise_mirror_uv"] == pytest.approx(breakdown_answer(2 * level), rel=1e-2)
    assert figures["noise_follower_uv"] == pytest.approx(breakdown_answer(3 * level), rel=1e-2)
    assert figures["noise_conveyor_uv"] == pytest.approx(breakdown_answer(0.5 * level), rel=1e-2)
    assert figures["noise_load_uv"] == pytest.approx(breakdown_answer(0.25 * level), rel=1e-2)
    assert figures["noise_bench_uv"] == pytest.approx(breakdown_answer(0.1 * level), rel=1e-2)
    assert figures["noise_amplifier_uv"] == 0


def test_device_totals_skip_parts():
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_r1_thermal",
             "onoise_n.x.xm_a.nsg13_hv_nmos", "onoise_n.x.xm_a.nsg13_hv_nmos_flicker", "onoise_rvcm"]
    assert [names[k] for k in noise.device_totals(names)] == [
        "onoise_r1", "onoise_n.x.xm_a.nsg13_hv_nmos", "onoise_rvcm"]


@pytest.mark.parametrize("device, group", [
    ("onoise_n.xdut.xconv.xmoutput_cascode.nsg13_hv_pmos", "mirror"),
    ("onoise_n.xdut.xconv.xmsink.nsg13_hv_nmos", "follower"),
    ("onoise_n.xdut.xconv.xriso.nr1", "follower"),
    ("onoise_n.xdut.xsamp.xrz.nr1", "load"),
    ("onoise_n.xdut.xsamp.xbs.nsg13_hv_nmos", "sampler"),
    ("onoise_r.xdut.xarray.xrc3.r1", "column"),
    ("onoise_rvref", "bench"),
])
def test_groups(device, group):
    assert noise.group_of(device) == group


@pytest.mark.parametrize("case, message", [
    ("noise/sum_mismatch", "differ from the output noise"),
    ("noise/truncated", "values"),
    ("noise/no_devices", "noise_spectra.bin: file missing"),
])
def test_breakdown_bad_inputs_fail(run_script, case, message):
    result = run_script("noise", case)
    assert result.returncode != 0
    assert message in result.stderr
