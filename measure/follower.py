import os
import re

import numpy as np

from measure.loop import loop_figures
from measure.spice import ROOT, compose, environment_file, logical_lines, positional, simulate
from measure.table import MeasureError, emit, read_table, run, run_folder

DECK = ROOT / "bench" / "follower.sp"
CELL = "conveyor"
NET = "drive"
LOOP_NET = "drive_loop"
MOS_MODEL = re.compile(r"(?i)sg13_(lv|hv)_(nmos|pmos)")


# NETLIST EDIT

def open_loop(text, cell=CELL, net=NET, loop_net=LOOP_NET):
    """The cell as a subcircuit CELL_open whose MOS gates on net sit on loop_net, both nets brought out."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if not starts:
        raise MeasureError(f"netlist: no subcircuit {cell}")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"(?i)\.(ends|subckt)\b", lines[k])]
    if not ends or not lines[ends[0]].lower().startswith(".ends"):
        raise MeasureError(f"netlist: subcircuit {cell} has no .ends of its own")
    ports = positional(lines[start].split())[2:]
    if {net, loop_net} & {port.lower() for port in ports}:
        raise MeasureError(f"netlist: {cell} already has a port {net} or {loop_net}")

    body, moved, others = [], 0, 0
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        nodes = positional(words)
        kind = words[0][0].lower()
        pins = nodes[1:-1] if kind == "x" else nodes[1:5] if kind == "m" else nodes[1:3]
        if loop_net in (pin.lower() for pin in pins):
            raise MeasureError(f"netlist: {cell} already has a net {loop_net}")
        if kind == "m" or kind == "x" and MOS_MODEL.fullmatch(nodes[-1]):
            if len(pins) != 4 or len(nodes) < 6:
                raise MeasureError(f"netlist: MOS line '{line}' does not have four pins and a model")
            if pins[1].lower() == net:
                words[2] = pins[1] = loop_net
                moved += 1
        others += sum(pin.lower() == net for pin in pins)
        body.append(" ".join(words))

    if moved == 0:
        raise MeasureError(f"netlist: no MOS gate of {cell} is on net {net}")
    if others == 0:
        raise MeasureError(f"netlist: nothing but the moved gates is on {net} in {cell}")
    header = " ".join([".subckt", f"{cell}_open", *ports, net, loop_net])
    return "\n".join([header, *body, f".ends {cell}_open"]) + "\n", moved


# LOOP GAIN

def double_injection(voltage_gain, current_gain):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    tv = np.asarray(voltage_gain, dtype=complex)
    ti = np.asarray(current_gain, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def loop_gain(folder):
    voltage = read_table(folder / "follower_voltage.txt", min_rows=2)
    current = read_table(folder / "follower_current.txt", min_rows=2)
    f = voltage.scale
    if len(current) != len(f) or not np.allclose(current.scale, f, rtol=1e-9):
        raise MeasureError("follower: the two injection runs have different frequency axes")

    drive = voltage.column("drive_re") + 1j * voltage.column("drive_im")
    gate = voltage.column("loop_re") + 1j * voltage.column("loop_im")

    # i(vinj) flows into the source at drive_loop, so the current into the shunt gate side is its negative
    into_gate = -(current.column("source_re") + 1j * current.column("source_im"))
    if np.any(gate == 0) or np.any(into_gate == 0):
        raise MeasureError("follower: an injection run left the shunt gate side at zero")
    return f, double_injection(-drive / gate, (1 - into_gate) / into_gate)


def report(folder):
    f, gain = loop_gain(folder)
    ugf, margin, dc_gain = loop_figures(f, gain)
    emit("follower_pm_deg", margin)
    emit("follower_ugf_mhz", ugf * 1e-6)
    emit("follower_a0_db", dc_gain)


# COMMAND

def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not set to a number (the row gives it with at)") from None


def with_parameter(text, name, value):
    """The deck with .param NAME=VALUE just before its control section, after every include, so it
    overrides a default that an included file sets."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".control")]
    if not starts:
        raise MeasureError(f"deck: no control section to place {name} before")
    lines.insert(starts[0], f".param {name}={value:g}")
    return "\n".join(lines) + "\n"


def main():
    folder = run_folder()
    netlist = environment_file("SIGNOFF_NETLIST")
    header = environment_file("SIGNOFF_HEADER")
    row = environment_number("SIGNOFF_ROW")
    gate = environment_number("SIGNOFF_GATE")
    if row not in range(16):
        raise MeasureError(f"SIGNOFF_ROW {row:g} is not a row of the array")
    scale = environment_number("SIGNOFF_IREF_SCALE") if "SIGNOFF_IREF_SCALE" in os.environ else 1.0
    if not scale > 0:
        raise MeasureError(f"SIGNOFF_IREF_SCALE {scale:g} is not positive")

    text = netlist.read_text()
    opened, _ = open_loop(text)
    cells = folder / "follower_cells.spice"
    cells.write_text(text + "\n" + opened)
    deck = folder / "follower.sp"
    deck.write_text(with_parameter(compose(DECK.read_text(), header, cells, row=row, gate=gate), "iref_scale", scale))
    for line in simulate(deck).splitlines():
        if re.fullmatch(r"follower_\w+_v = \S+", line.strip()):
            print(line.strip())
    report(folder)


if __name__ == "__main__":
    raise SystemExit(run(main))
