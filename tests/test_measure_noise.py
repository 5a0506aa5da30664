from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.noise import cds_noise, held_noise, held_share, sampling_weight, total_noise
from measure.table import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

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


def pair_answer(level, corner, window, spacing):
    # Integral of level / (1 + (f/fc)^2) * 4 sin^2(pi f tw) * 4 sin^2(pi f T) over all f. The
    # product is 4 - 4 cos(w tw) - 4 cos(w T) + 2 cos(w (T + tw)) + 2 cos(w (T - tw)), and each
    # cosine integrates to level * pi fc / 2 * exp(-2 pi fc t).
    decay = lambda t: np.exp(-2 * np.pi * corner * t)
    terms = 4 - 4 * decay(window) - 4 * decay(spacing) + 2 * decay(spacing + window) + 2 * decay(spacing - window)
    return level * np.pi * corner / 2 * terms


WINDOW_LEVEL = 1e-14
WINDOW_CORNER = 1e7


def test_held_noise_counts_both_windows():
    psd = WINDOW_LEVEL / (1 + (FREQUENCY / WINDOW_CORNER) ** 2)
    expected = 0.25 * np.sqrt(pair_answer(WINDOW_LEVEL, WINDOW_CORNER, 50e-9, 1e-6)) / 0.8
    assert held_noise(FREQUENCY, psd, 0.8, 50e-9, 1e-6, 0.25) == pytest.approx(expected, rel=2e-2)


def test_held_pair_of_white_noise_is_twice_one_window_in_power():
    psd = np.full_like(FREQUENCY, WHITE)
    one = 0.5 * sampled_window(psd, 50e-9)
    assert held_noise(FREQUENCY, psd, 1.0, 50e-9, 2.8e-6, 0.5) == pytest.approx(np.sqrt(2) * one, rel=2e-2)


def sampled_window(psd, window):
    return noise.sampled_noise(FREQUENCY, psd, 1.0, window)


def test_held_noise_of_slow_noise_cancels_in_the_pair():
    # Below 1/dt both windows see the same slow change, so the pair holds about a quarter of one
    # window's noise, where a plain sum of two windows would hold 1.41 times.
    psd = np.where(FREQUENCY <= 2e4, 1e-10, 0.0)
    one = 0.5 * sampled_window(psd, 50e-9)
    assert held_noise(FREQUENCY, psd, 1.0, 50e-9, 2.8e-6, 0.5) < 0.3 * one


def test_held_share_is_the_capacitance_ratio():
    assert held_share(0.2e-12, 1.9e-12) == pytest.approx(0.2 / 1.9)
    with pytest.raises(MeasureError, match="not below"):
        held_share(1.9e-12, 0.2e-12)
    with pytest.raises(MeasureError, match="positive"):
        held_share(-0.2e-12, 1.9e-12)


def test_held_noise_rejects_bad_share_and_window():
    psd = np.full_like(FREQUENCY, WHITE)
    with pytest.raises(MeasureError, match="negative"):
        held_noise(FREQUENCY, psd, 0.8, 50e-9, 1e-6, -0.5)
    with pytest.raises(MeasureError, match="window"):
        held_noise(FREQUENCY, psd, 0.8, 0.0, 1e-6, 0.5)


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
    held = 0.25 * np.sqrt(pair_answer(WINDOW_LEVEL, WINDOW_CORNER, 50e-9, 1e-6)) / 0.8 * 1e6
    assert figures["held_share"] == pytest.approx(0.25)
    assert figures["noise_cds_uv"] == pytest.approx(cds, rel=1e-2)
    assert figures["noise_held_uv"] == pytest.approx(held, rel=2e-2)
    assert figures["noise_uv"] == pytest.approx(np.hypot(cds, held), rel=1e-2)


def test_script_fails_with_share_above_one(run_script):
    result = run_script("noise", "noise/share_inverted")
    assert result.returncode != 0
    assert "not below" in result.stderr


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
    assert figures["noise_vcm_uv"] == pytest.approx(breakdown_answer(0.1 * level), rel=1e-2)
    assert figures["noise_vref_uv"] == pytest.approx(breakdown_answer(0.4 * level), rel=1e-2)
    assert figures["noise_irefc_uv"] == pytest.approx(breakdown_answer(0.2 * level), rel=1e-2)
    assert figures["noise_bench_uv"] == pytest.approx(breakdown_answer(0.05 * level), rel=1e-2)
    assert figures["noise_amplifier_uv"] == 0
    assert figures["noise_vrst_uv"] == 0
    assert figures["noise_irefa_uv"] == 0


def test_shared_part_adds_the_references_in_power(run_main):
    figures, _ = run_main(noise.main, "noise/good")
    level = 1e-8
    shared = breakdown_answer(np.sqrt(0.1 ** 2 + 0.4 ** 2 + 0.2 ** 2) * level)
    assert figures["noise_shared_uv"] == pytest.approx(shared, rel=1e-2)


def test_shared_part_needs_every_reference():
    groups = {name: 1e-6 for name in noise.SHARED}
    assert noise.shared_noise(groups) == pytest.approx(np.sqrt(5) * 1e-6)
    del groups["irefa"]
    with pytest.raises(MeasureError, match="no group irefa"):
        noise.shared_noise(groups)


def test_device_totals_skip_parts():
    names = ["frequency", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_r1_thermal",
             "onoise_n.x.xm_a.nsg13_hv_nmos", "onoise_n.x.xm_a.nsg13_hv_nmos_flicker", "onoise_rvcm"]
    assert [names[k] for k in noise.device_totals(names)] == [
        "onoise_r1", "onoise_n.x.xm_a.nsg13_hv_nmos", "onoise_rvcm"]


@pytest.mark.parametrize("device, group", [
    ("onoise_n.xdut.xconv.xmoutput_cascode.nsg13_hv_pmos", "mirror"),
    ("onoise_n.xdut.xconv.xmsink.nsg13_hv_nmos", "sink"),
    ("onoise_n.xdut.xconv.xroutput3.nr1", "mirror"),
    ("onoise_n.xdut.xconv.xmpsource.nsg13_hv_pmos", "follower"),
    ("onoise_n.xdut.xconv.xriso.nr1", "follower"),
    ("onoise_n.xdut.xsamp.xrz.nr1", "load"),
    ("onoise_n.xdut.xsamp.xrz3.nr1", "load"),
    ("onoise_n.xdut.xsamp.x12.nr1", "load"),
    ("onoise_n.xdut.xsamp.xbs.nsg13_hv_nmos", "sampler"),
    ("onoise_n.xdut.xsamp.x9.nsg13_hv_nmos", "sampler"),
    ("onoise_r.xdut.xsamp.x2.r1", "sampler"),
    ("onoise_r.xdut.xarray.xrc3.r1", "column"),
    ("onoise_rvref", "vref"),
    ("onoise_rvrst", "vrst"),
    ("onoise_rvcm", "vcm"),
    ("onoise_rnoise_vcm", "vcm"),
    ("onoise_rnoise_irefc", "irefc"),
    ("onoise_rnoise_irefa", "irefa"),
    ("onoise_rrst0", "bench"),
    ("onoise_rsel15", "bench"),
])
def test_groups(device, group):
    assert noise.group_of(device) == group


# EXTRACTED CONVEYOR

def test_extracted_devices_take_their_schematic_names():
    case = CASES / "noise" / "extracted"
    renames = noise.conveyor_names(case / "cells.spice", case / "schematic.spice")
    assert renames == {
        ".xconv.x0.": ".xconv.xriso.",
        ".xconv.x1.": ".xconv.xmoutput.",
        ".xconv.x2.": ".xconv.xmoutput.",
        ".xconv.x4.": ".xconv.xmoutput_cascode.",
    }


def test_renamed_devices_find_their_groups():
    renames = {".xconv.x1.": ".xconv.xmoutput.", ".xconv.x11.": ".xconv.xmfollower."}
    assert noise.group_of("onoise_n.xdut.xconv.x1.nsg13_hv_pmos", renames) == "mirror"
    assert noise.group_of("onoise_n.xdut.xconv.x11.nsg13_hv_nmos", renames) == "follower"
    assert noise.group_of("onoise_n.xdut.xconv.x3.nsg13_hv_pmos", renames) == "conveyor"


def test_missing_subcircuit_fails():
    case = CASES / "noise" / "extracted"
    with pytest.raises(MeasureError, match="no complete subcircuit"):
        noise.subcircuit_devices(case / "cells.spice", "sampler")
    with pytest.raises(MeasureError, match="file missing"):
        noise.subcircuit_devices(case / "absent.spice", "conveyor")


@pytest.mark.parametrize("case, message", [
    ("noise/sum_mismatch", "differ from the output noise"),
    ("noise/truncated", "values"),
    ("noise/no_devices", "noise_spectra.bin: file missing"),
])
def test_breakdown_bad_inputs_fail(run_script, case, message):
    result = run_script("noise", case)
    assert result.returncode != 0
    assert message in result.stderr
