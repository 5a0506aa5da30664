import re

import numpy as np
import pytest

from measure import nondestructive
from measure.nondestructive import follow_pct, read_transfer, to_gate, worst
from measure.spice import ROOT
from measure.table import MeasureError

# Steady light of 0.08 V/us, the first cycle's samples 3.125 us apart, its first sample 2.4 us and
# the read's reset sample 2.2 us after their RST
EXPECTED = 3.125 / 3.325
DECK = ROOT / "bench" / "nondestructive.sp"
MODEL_BENCH = ROOT / "bench" / "model" / "nondestructive_tb.sv"


def test_known_answer_through_a_bent_curve(run_main):
    figures, error = run_main(nondestructive.main, "nondestructive/good")
    assert figures == pytest.approx({
        "transfer_gain": 0.68,
        "ndr_error_pct": 0.2,
        "dr_error_pct": 18.1,
        "ndr_reset_follow_pct": 0.0,
        "dr_reset_follow_pct": 100.0,
        "rate_ratio": 1.008,
        "gain_ratio": 1.008 * EXPECTED,
        "gain_ratio_expected": EXPECTED,
    }, rel=1e-5, abs=1e-3)
    assert error == ""


def test_bent_curve_leaves_no_error(run_main):
    figures, _ = run_main(nondestructive.main, "nondestructive/exact")
    assert figures["ndr_error_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["ndr_reset_follow_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["rate_ratio"] == pytest.approx(1.0, abs=1e-5)


def test_mode_error_that_follows_the_reset(run_main):
    figures, _ = run_main(nondestructive.main, "nondestructive/follows")
    assert figures["ndr_reset_follow_pct"] == pytest.approx(25.0, rel=1e-3)
    assert figures["ndr_error_pct"] == pytest.approx(0.075, rel=1e-3)


@pytest.mark.parametrize("case, ratio", [("nondestructive/worst_first", 1 + 0.003 / 0.25),
                                         ("nondestructive/worst_last", 1 - 0.003 / 0.48)])
def test_worst_cycle_in_either_order(run_main, case, ratio):
    figures, _ = run_main(nondestructive.main, case)
    assert figures["ndr_error_pct"] == pytest.approx(0.3, rel=1e-3)
    assert figures["rate_ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["gain_ratio"] == pytest.approx(ratio * EXPECTED, rel=1e-4)


def test_worst_keeps_its_sign():
    assert worst([0.1, -0.3, 0.2]) == -0.3
    assert worst([-0.1, 0.3, -0.2]) == 0.3


def test_follow_known_slope_with_an_offset():
    steps = np.array([-4e-3, 1e-3, 5e-3])
    assert follow_pct(0.02 - 0.5 * steps, steps, "test") == pytest.approx(-50.0, rel=1e-9)


def test_to_gate_inverts_the_curve(cases):
    transfer = read_transfer(cases / "nondestructive" / "good" / "transfer.txt")
    gates = np.array([1.2, 1.75, 2.1])
    outs = 0.2 + 0.6 * gates - 0.1 * (gates - 2.0) ** 2
    assert to_gate(outs, transfer) == pytest.approx(gates, abs=1e-7)


@pytest.mark.parametrize("case, reason", [
    ("nondestructive/two_cycles", "2 cycles, at least 3 needed"),
    ("nondestructive/no_spread", "spread over 0.3 mV"),
    ("nondestructive/no_column", "no column 'second_out'"),
    ("nondestructive/garbled", "is not a number"),
    ("nondestructive/missing", "ndr.txt: file missing"),
    ("nondestructive/no_transfer", "transfer.txt: file missing"),
    ("nondestructive/short_curve", "outside the transfer curve"),
    ("nondestructive/flat_curve", "does not rise with the gate"),
])
def test_script_fails_on_bad_input(run_script, case, reason):
    result = run_script("nondestructive", case)
    assert result.returncode != 0
    assert reason in result.stderr
    assert "ndr_error_pct" not in result.stdout


def test_deck_reset_levels_are_the_generator_values():
    text = DECK.read_text()
    assert "numpy.random.default_rng(16).normal(0, 5e-3, 6)" in text
    line = re.search(r"^\.param (shift1=.*)$", text, re.M).group(1)
    values = [float(item.split("=")[1].removesuffix("m")) * 1e-3 for item in line.split()]
    assert values == pytest.approx(np.random.default_rng(16).normal(0, 5e-3, 6), rel=0, abs=1e-7)


def test_model_reset_offsets_are_the_generator_values():
    text = MODEL_BENCH.read_text()
    assert "numpy.random.default_rng(RESET_SEED).normal(0, 5e-3, 6)" in text
    seed = int(re.search(r"RESET_SEED = (\d+);", text).group(1))
    written = re.search(r"reset_offsets \[2 \* CYCLES\] = '\{([^}]*)\}", text).group(1)
    values = [float(value) for value in written.split(",")]
    assert values == pytest.approx(np.random.default_rng(seed).normal(0, 5e-3, 6), rel=1e-8, abs=0)
