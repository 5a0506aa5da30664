import os
import subprocess
import sys

import numpy as np
import pytest

from measure.follower import ROOT, double_injection, loop_gain, open_loop, report
from measure.loop import loop_figures
from measure.table import MeasureError

DC_GAIN = 1000.0
FIRST_POLE = 1e3
SECOND_POLE = 1 / (2 * np.pi * 1e6 * 1e-12)  # 1 Mohm into 1 pF


def netlist(cases, name):
    return (cases / "follower" / "netlists" / f"{name}.spice").read_text()


def expected_figures():
    # |T| = 1 of the two-pole loop, solved as a quadratic in f^2
    b = FIRST_POLE ** 2 + SECOND_POLE ** 2
    c = (1 - DC_GAIN ** 2) * FIRST_POLE ** 2 * SECOND_POLE ** 2
    ugf = np.sqrt((-b + np.sqrt(b ** 2 - 4 * c)) / 2)
    margin = 180 - np.degrees(np.arctan(ugf / FIRST_POLE) + np.arctan(ugf / SECOND_POLE))
    return ugf, margin


# NETLIST EDIT

def test_schematic_shunt_gate_moved(cases):
    opened, moved = open_loop(netlist(cases, "schematic"))
    lines = opened.splitlines()
    assert moved == 1
    assert lines[0] == ".subckt conveyor_open Y X Z IREF VDDA VSS drive drive_loop"
    assert "XMshunt X drive_loop mirror mirror sg13_hv_pmos w=10u l=0.4u ng=1" in lines
    assert "XMfollower drive Y X VSS sg13_hv_nmos w=4u l=3u ng=1" in lines
    assert "XMpsource drive source_gate VDDA VDDA sg13_hv_pmos w=5u l=25u" in lines
    assert lines[-1] == ".ends conveyor_open"
    assert "XMspare" not in opened


def test_extracted_fingers_moved(cases):
    opened, moved = open_loop(netlist(cases, "extracted"))
    assert moved == 2
    assert "X2 X drive_loop mirror mirror sg13_hv_pmos w=5u l=0.4u" in opened
    assert "X4 mirror drive_loop X mirror sg13_hv_pmos w=5u l=0.4u" in opened
    assert "X1 drive Y X VSS sg13_hv_nmos w=4u l=3u" in opened
    assert "C0 drive VSS 1.2f" in opened


@pytest.mark.parametrize("name, message", [
    ("no_gate", "no MOS gate of conveyor is on net drive"),
    ("short_mos", "does not have four pins"),
    ("no_ends", "has no .ends"),
    ("no_conveyor", "no subcircuit conveyor"),
])
def test_bad_netlist_fails(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        open_loop(netlist(cases, name))


# LOOP GAIN

def test_double_injection_known_answer(cases):
    f, gain = loop_gain(cases / "follower" / "good")
    s = 2j * np.pi * f
    exact = DC_GAIN / ((1 + s / (2 * np.pi * FIRST_POLE)) * (1 + s / (2 * np.pi * SECOND_POLE)))
    assert np.allclose(gain, exact, rtol=1e-6)

    ugf, margin, _ = loop_figures(f, gain)
    expected_ugf, expected_margin = expected_figures()
    assert ugf == pytest.approx(expected_ugf, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_double_injection_is_symmetric_and_sign_sensitive():
    assert double_injection(10.0, 1e9) == pytest.approx(10.0, rel=1e-6)
    assert double_injection(1e9, 10.0) == pytest.approx(10.0, rel=1e-6)
    assert double_injection(3.0, 4.0) == pytest.approx(11 / 9)
    assert double_injection(-3.0, 4.0) != pytest.approx(11 / 9)


def test_report_on_good_case(cases, capsys):
    report(cases / "follower" / "good")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected_ugf, expected_margin = expected_figures()
    assert float(figures["follower_pm_deg"]) == pytest.approx(expected_margin, abs=0.3)
    assert float(figures["follower_ugf_mhz"]) == pytest.approx(expected_ugf * 1e-6, rel=5e-3)
    assert float(figures["follower_a0_db"]) == pytest.approx(57, abs=0.1)


@pytest.mark.parametrize("case, message", [
    ("no_current", "follower_current.txt: file missing"),
    ("garbled", "is not a number"),
    ("other_axis", "different frequency axes"),
])
def test_bad_case_fails(cases, case, message):
    with pytest.raises(MeasureError, match=message):
        report(cases / "follower" / case)


# COMMAND

def run_command(cases, tmp_path, netlist_name, **changes):
    path = cases / "follower" / "netlists" / f"{netlist_name}.spice"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(path),
                       SIGNOFF_HEADER=str(path), SIGNOFF_ROW="0", SIGNOFF_GATE="0")
    environment.update(changes)
    environment = {name: value for name, value in environment.items() if value is not None}
    return subprocess.run([sys.executable, "-m", "measure.follower"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("netlist_name, changes, message", [
    ("short_mos", {}, "does not have four pins"),
    ("no_gate", {}, "no MOS gate"),
    ("schematic", {"SIGNOFF_GATE": None}, "SIGNOFF_GATE is not set"),
    ("schematic", {"SIGNOFF_ROW": "16"}, "not a row"),
    ("schematic", {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "SIGNOFF_NETLIST does not name a file"),
    ("schematic", {"SIGNOFF_IREF_SCALE": "-1.1"}, "not positive"),
    ("schematic", {"SIGNOFF_IREF_SCALE": "x"}, "SIGNOFF_IREF_SCALE is not set to a number"),
])
def test_command_fails_before_simulating(cases, tmp_path, netlist_name, changes, message):
    result = run_command(cases, tmp_path, netlist_name, **changes)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
    assert not (tmp_path / "follower.sp").exists()


def test_reference_scale_follows_the_included_default():
    from measure.follower import with_parameter
    deck = "title\n.include refs.spice\n.param iref_scale=1\n.control\nop\n.endc\n.end\n"
    lines = with_parameter(deck, "iref_scale", 1.15).splitlines()
    assert lines.index(".param iref_scale=1.15") == lines.index(".control") - 1
    assert lines.index(".param iref_scale=1.15") > lines.index(".param iref_scale=1")


def test_reference_scale_needs_a_control_section():
    from measure.follower import with_parameter
    with pytest.raises(MeasureError, match="no control section"):
        with_parameter("title\nR1 a 0 1k\n.end\n", "iref_scale", 0.85)
