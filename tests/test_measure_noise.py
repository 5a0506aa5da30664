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


# SAMPLE COMMAND

def one_pole(level, corner):
    return level / (1 + (FREQUENCY / corner) ** 2)


def one_pole_correlation(level, corner, lag):
    return level * np.pi * corner / 2 * np.exp(-2 * np.pi * corner * abs(lag))


SILENT = (FREQUENCY, np.zeros_like(FREQUENCY))


def track_only(psd, times, weights, gain=1.0):
    return noise.sample_noise((FREQUENCY, psd), SILENT, gain, 50e-9, 0.0, times, weights)


@pytest.mark.parametrize("lag", [0.0, 50e-9, 2.8e-6, -2.8e-6, 20e-6])
def test_correlation_of_one_pole(lag):
    # Where the correlation has nearly died out, the grid's linear segments leave about 1e-4 of R(0)
    psd = one_pole(1e-12, 1e5)
    whole = one_pole_correlation(1e-12, 1e5, 0)
    expected = one_pole_correlation(1e-12, 1e5, lag)
    assert noise.correlation(FREQUENCY, psd, lag) == pytest.approx(expected, rel=1e-2, abs=1e-3 * whole)


def test_correlation_at_zero_lag_is_the_trapezoid():
    psd = one_pole(1e-12, 3e4)
    trapezoid = np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(FREQUENCY))
    assert noise.correlation(FREQUENCY, psd, 0.0) == pytest.approx(trapezoid, rel=1e-12)


def test_single_sample_keeps_the_whole_band():
    psd = one_pole(1e-12, 1e5)
    expected = np.sqrt(one_pole_correlation(1e-12, 1e5, 0)) / 0.8
    assert track_only(psd, [0.0], [1.0], gain=0.8) == pytest.approx(expected, rel=1e-2)
    assert track_only(psd, [0.0], [1.0], gain=-0.8) == pytest.approx(expected, rel=1e-2)


def test_frame_difference_of_one_pole_is_twice_a_sample_in_power():
    psd = one_pole(1e-12, 1e5)
    single = track_only(psd, [0.0], [1.0])
    assert track_only(psd, [0.0, noise.FRAME_TIME], [1.0, -1.0]) == pytest.approx(np.sqrt(2) * single, rel=1e-2)


def test_pair_matches_the_cds_estimate():
    psd = one_pole(1e-12, 7e5)
    assert track_only(psd, [0.0, 2.8e-6], [1.0, -1.0]) == pytest.approx(cds_noise(FREQUENCY, psd, 1.0, 2.8e-6), rel=1e-2)


def flicker_answer(level, spacing, low=1.0, high=1e9):
    # Integral of level / f * 4 sin^2(pi f T) from low to high, 2 level [ln(high/low) - Ci(2 pi high T) + Ci(2 pi low T)]
    from scipy.special import sici
    return 2 * level * (np.log(high / low) - sici(2 * np.pi * high * spacing)[1] + sici(2 * np.pi * low * spacing)[1])


@pytest.mark.parametrize("spacing", [2.8e-6, 1e-3, 1 / 30])
def test_frame_difference_of_flicker_noise(spacing):
    psd = 1e-10 / FREQUENCY
    expected = np.sqrt(flicker_answer(1e-10, spacing))
    assert track_only(psd, [0.0, spacing], [1.0, -1.0]) == pytest.approx(expected, rel=1e-2)


def test_flicker_part_grows_with_log_of_frame_time():
    # Between 1 ms and 33.3 ms the difference's power grows by 2 A ln(33.3), whatever the band's top
    psd = 1e-10 / FREQUENCY
    short = track_only(psd, [0.0, 1e-3], [1.0, -1.0])
    long = track_only(psd, [0.0, 1 / 30], [1.0, -1.0])
    assert long ** 2 - short ** 2 == pytest.approx(2e-10 * np.log(1 / 30 / 1e-3), rel=2e-2)


def test_frame_far_longer_than_the_lowest_point():
    # With 1/T far below 1 Hz the weight is 2 over the whole band
    psd = 1e-10 / FREQUENCY + WHITE
    single = track_only(psd, [0.0], [1.0])
    assert track_only(psd, [0.0, 100.0], [1.0, -1.0]) == pytest.approx(np.sqrt(2) * single, rel=1e-3)


def test_averaged_ends_of_one_pole():
    # Four samples 2.4 us apart with a correlation of exp(-2 pi fc Ts) between neighbours
    corner = 2e4
    rho = np.exp(-2 * np.pi * corner * noise.SAMPLE_PERIOD)
    mean_power = one_pole_correlation(1e-12, corner, 0) * (4 + 2 * (3 * rho + 2 * rho ** 2 + rho ** 3)) / 16
    times, weights = noise.averaged_ends(noise.FRAME_TIME, 4, noise.SAMPLE_PERIOD)
    result = track_only(one_pole(1e-12, corner), times, weights)
    assert result == pytest.approx(np.sqrt(2 * mean_power), rel=1e-2)


def test_averaged_ends_leave_flicker_noise():
    # Averaging four samples 2.4 us apart quarters the white power and keeps the slow part
    white = np.full_like(FREQUENCY, WHITE)
    times, weights = noise.averaged_ends(noise.FRAME_TIME, 4, noise.SAMPLE_PERIOD)
    single = track_only(white, [0.0, noise.FRAME_TIME], [1.0, -1.0])
    assert track_only(white, times, weights) == pytest.approx(single / 2, rel=1e-2)
    slow = np.where(FREQUENCY < 1e3, 1e-10, 0.0)
    assert track_only(slow, times, weights) == pytest.approx(track_only(slow, [0.0, noise.FRAME_TIME], [1.0, -1.0]), rel=1e-2)


def test_averaged_ends_times():
    times, weights = noise.averaged_ends(1e-3, 3, 2e-6)
    np.testing.assert_allclose(times, [0, 2e-6, 4e-6, 1e-3, 1e-3 + 2e-6, 1e-3 + 4e-6])
    np.testing.assert_allclose(weights, [1 / 3, 1 / 3, 1 / 3, -1 / 3, -1 / 3, -1 / 3])


@pytest.mark.parametrize("count, period, message", [
    (0, 2.4e-6, "positive whole"),
    (2.5, 2.4e-6, "positive whole"),
    (4, 0.0, "must be positive"),
    (4, 1e-3, "overlap"),
])
def test_averaged_ends_reject(count, period, message):
    with pytest.raises(MeasureError, match=message):
        noise.averaged_ends(1e-3, count, period)


def test_held_windows_of_a_sample_and_a_frame_pair():
    window = (FREQUENCY, one_pole(WINDOW_LEVEL, WINDOW_CORNER))
    one = 0.25 * np.sqrt(pair_answer(WINDOW_LEVEL, WINDOW_CORNER, 50e-9, 1.0) / 2) / 0.8
    zero = (FREQUENCY, np.zeros_like(FREQUENCY))
    single = noise.sample_noise(zero, window, 0.8, 50e-9, 0.25, [0.0], [1.0])
    frame = noise.sample_noise(zero, window, 0.8, 50e-9, 0.25, [0.0, noise.FRAME_TIME], [1.0, -1.0])
    assert single == pytest.approx(one, rel=1e-2)
    assert frame == pytest.approx(np.sqrt(2) * one, rel=1e-2)


def test_low_band_interpolates_its_top():
    f = np.array([1.0, 10.0, 100.0])
    band_f, band_psd = noise.band_below(f, np.array([4.0, 2.0, 0.0]), 55.0)
    np.testing.assert_allclose(band_f, [1.0, 10.0, 55.0])
    np.testing.assert_allclose(band_psd, [4.0, 2.0, 1.0])
    band_f, _ = noise.band_below(f, np.array([4.0, 2.0, 0.0]), 10.0)
    np.testing.assert_allclose(band_f, [1.0, 10.0])


def test_low_band_of_white_noise():
    top = noise.LOW_BAND_TOP
    low = noise.band_below(FREQUENCY, np.full_like(FREQUENCY, WHITE), top)
    span = 2 * np.pi * noise.FRAME_TIME
    expected = WHITE * (2 * (top - 1) - 2 * (np.sin(span * top) - np.sin(span)) / span)
    result = noise.sample_noise(low, low, 1.0, 50e-9, 0.0, [0.0, noise.FRAME_TIME], [1.0, -1.0])
    assert result == pytest.approx(np.sqrt(expected), rel=1e-2)


@pytest.mark.parametrize("top", [0.5, 2e9])
def test_low_band_outside_the_spectrum_fails(top):
    with pytest.raises(MeasureError, match="outside the spectrum"):
        noise.band_below(FREQUENCY, np.ones_like(FREQUENCY), top)


@pytest.mark.parametrize("f, psd, message", [
    (np.array([1.0, 10.0, 100.0]), np.array([1.0, -1.0, 1.0]), "negative"),
    (np.array([1.0, 10.0, 10.0]), np.ones(3), "not strictly increasing"),
    (np.array([1.0, 10.0, 100.0]), np.ones(2), "densities"),
    (np.array([1.0, 10.0, 100.0]), np.array([1.0, np.nan, 1.0]), "not finite"),
    (np.array([1.0]), np.ones(1), "at least 2"),
])
def test_sample_noise_rejects_bad_spectra(f, psd, message):
    with pytest.raises(MeasureError, match=message):
        noise.sample_noise((f, psd), SILENT, 1.0, 50e-9, 0.1, [0.0], [1.0])


@pytest.mark.parametrize("arguments, message", [
    ({"gain": 0.0}, "gain is zero"),
    ({"share": -0.1}, "negative"),
    ({"tw": 0.0}, "window"),
    ({"times": [0.0, 1.0], "weights": [1.0]}, "weights"),
    ({"times": [], "weights": []}, "weights"),
])
def test_sample_noise_rejects_bad_arguments(arguments, message):
    values = {"track": SILENT, "window": SILENT, "gain": 1.0, "tw": 50e-9, "share": 0.1,
              "times": [0.0], "weights": [1.0]}
    values.update(arguments)
    with pytest.raises(MeasureError, match=message):
        noise.sample_noise(**values)


def test_main_gives_the_sample_command_figures(run_main):
    figures, _ = run_main(noise.main, "noise/good")
    window_one = 0.25 ** 2 * pair_answer(WINDOW_LEVEL, WINDOW_CORNER, 50e-9, 1.0) / 2
    band = WHITE * (BANDWIDTH - 1)
    assert figures["noise_single_uv"] == pytest.approx(np.sqrt(band + window_one) / 0.8 * 1e6, rel=1e-2)
    assert figures["noise_frame_uv"] == pytest.approx(np.sqrt(2 * (band + window_one)) / 0.8 * 1e6, rel=1e-2)
    assert figures["noise_frame_1ms_uv"] == pytest.approx(figures["noise_frame_uv"], rel=1e-2)
    assert figures["noise_frame_n4_uv"] == pytest.approx(np.sqrt((band + window_one) / 2) / 0.8 * 1e6, rel=1e-2)
    assert figures["noise_frame_low_uv"] == pytest.approx(np.sqrt(2 * WHITE * 1e4) / 0.8 * 1e6, rel=2e-2)
    cds_low = WHITE * 4 * np.pi ** 2 * 1e-12 * 1e12 / 3
    assert figures["noise_cds_low_uv"] == pytest.approx(np.sqrt(cds_low) / 0.8 * 1e6, rel=2e-2)


@pytest.mark.parametrize("case, message", [
    ("noise/garbled_window", "is not a number"),
    ("noise/high_start", "outside the spectrum"),
])
def test_sample_command_bad_inputs_fail(run_script, case, message):
    result = run_script("noise", case)
    assert result.returncode != 0
    assert message in result.stderr


def test_cancelled_combination_is_zero():
    psd = one_pole(1e-12, 1e5)
    assert noise.combination_power(FREQUENCY, psd, [1e-3, 1e-3], [1.0, -1.0]) == pytest.approx(0.0, abs=1e-20)
