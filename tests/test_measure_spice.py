import pytest

from measure.spice import ROOT, compose, printed, simulate
from measure.table import MeasureError


def test_compose_puts_header_first_and_makes_includes_absolute():
    deck = "Title\n.include spice/pixel.spice\n.include bench/none.spice\n.end\n"
    lines = compose(deck, "/run/header.spice", "/run/cells.spice", row=15, gate=-1.2).splitlines()
    assert lines[:4] == ["Title", '.include "/run/header.spice"', '.include "/run/cells.spice"', ".param row=15 gate=-1.2"]
    assert lines[4] == f'.include "{ROOT / "spice" / "pixel.spice"}"'
    assert lines[5] == ".include bench/none.spice"


def test_simulate_fails_on_ngspice_error(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nV1 a 0 1\nR1 a 0 1k\n.include /nonexistent/cells.spice\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed on broken.sp"):
        simulate(deck)
    assert (tmp_path / "broken.log").is_file()


def test_simulate_returns_output(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho divider_b_v = $&v(b)\n.endc\n.end\n")
    assert "divider_b_v = 0.75" in simulate(deck)


def test_compose_without_parameters_adds_no_param_line():
    lines = compose("Title\n.end\n", "/h.spice", "/c.spice").splitlines()
    assert lines == ["Title", '.include "/h.spice"', '.include "/c.spice"', ".end"]


def test_compose_needs_a_title():
    with pytest.raises(MeasureError, match="title"):
        compose(".include x\n.end\n", "/h.spice", "/c.spice")


def test_printed_reads_one_figure():
    assert printed("a = 1\nugf_mhz = 0.95\n", "ugf_mhz") == pytest.approx(0.95)


@pytest.mark.parametrize("output", ["", "ugf_mhz = 1\nugf_mhz = 2\n", "ugf_mhz = nan-ish\n"])
def test_printed_missing_repeated_or_garbled_fails(output):
    with pytest.raises(MeasureError):
        printed(output, "ugf_mhz")
