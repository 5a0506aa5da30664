import json
import math
import os
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.table import MeasureError, emit, run

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
STAGES = Path("ihp-sg13g2") / "sequencer" / "base"
DRC_DECK = Path("platforms") / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"

# OpenSTA gives 1e30 as the worst slack of a corner with no timed path.
NO_PATH = 1e20


# READING THE RESULTS

def metrics(path):
    """One of the flow's metrics files as a dictionary."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    try:
        values = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path.name}: unreadable ({error})") from None
    if not isinstance(values, dict):
        raise MeasureError(f"{path.name}: not a metrics dictionary")
    return values


def count(values, key, what, path):
    value = values.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"{Path(path).name}: no count of {what} violations")
    return value


def route_violations(path):
    """Violations that the detailed router left after its last iteration."""
    return count(metrics(path), "detailedroute__route__drc_errors", "detailed-route", path)


def electrical_violations(path):
    """Max-slew, max-capacitance and max-fanout violations in the flow's final report."""
    values = metrics(path)
    return {kind: count(values, f"finish__timing__drv__{kind}", kind, path)
            for kind in ("max_slew", "max_cap", "max_fanout")}


def drc_markers(path, top="sequencer"):
    """Markers in a KLayout report database of the cell top."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MeasureError(f"{path.name}: unreadable ({error})") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise MeasureError(f"{path.name}: not a KLayout report database")
    checked = database.findtext("top-cell")
    if checked != top:
        raise MeasureError(f"{path.name}: checked cell {checked!r}, not {top!r}")
    return len(items.findall("item"))


def timing_figures(path, corners=CORNERS):
    """Worst setup and hold slack of each corner, and the antenna count, as timing.tcl wrote them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    slack = {"setup": {}, "hold": {}}
    antenna = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        known = (fields[0] in slack and len(fields) == 3 and fields[1] in corners
                 or fields[0] == "antenna_nets" and len(fields) == 2 and antenna is None)
        try:
            value = float(fields[-1]) if fields[0] in slack else int(fields[-1])
        except ValueError:
            known = False
        if not known:
            raise MeasureError(f"{path.name}: line {number} not understood: {line.strip()!r}")

        if fields[0] == "antenna_nets":
            antenna = value
            continue
        check, corner = fields[0], fields[1]
        if corner in slack[check]:
            raise MeasureError(f"{path.name}: line {number}: {check} at {corner} given twice")
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"{path.name}: line {number}: no timed {check} path at {corner}")
        slack[check][corner] = value

    for check, values in slack.items():
        missing = [corner for corner in corners if corner not in values]
        if missing:
            raise MeasureError(f"{path.name}: no {check} slack at {', '.join(missing)}")
    if antenna is None or antenna < 0:
        raise MeasureError(f"{path.name}: no antenna count")
    return slack, antenna


def check_constraints(path):
    """check_setup writes nothing when every endpoint is constrained and clocked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if lines:
        raise MeasureError(f"check_setup: {lines[0]} ({len(lines)} lines in {path.name})")


def collect(work):
    """Figures of a finished run in the folder work."""
    work = Path(work)
    check_constraints(work / "timing" / "check_setup.txt")
    slack, antenna = timing_figures(work / "timing" / "figures.txt")
    routing = route_violations(work / "logs" / STAGES / "5_2_route.json")
    drc = drc_markers(work / "drc.lyrdb")
    electrical = electrical_violations(work / "logs" / STAGES / "6_report.json")

    figures = {
        "violations": routing + antenna + drc + sum(electrical.values()),
        "route_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": drc,
        **{f"{kind}_violations": count for kind, count in electrical.items()},
        "setup_slack_ns": min(slack["setup"].values()),
        "hold_slack_ns": min(slack["hold"].values()),
    }
    for check, values in slack.items():
        for corner, value in values.items():
            figures[f"{check}_slack_{corner}_ns"] = value
    return figures


# RUNNING THE FLOW

def call(command, log, **environment):
    with open(log, "w") as output:
        try:
            result = subprocess.run([str(part) for part in command], cwd=WORK, stdout=output,
                                    stderr=subprocess.STDOUT, env=dict(os.environ, **environment))
        except OSError as error:
            raise MeasureError(f"{command[0]} did not start ({error})") from None
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise MeasureError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not hold the OpenROAD flow")
    flow_home = Path(flow_home)

    # A stale stage would be taken as up to date, so every run starts from an empty folder.
    shutil.rmtree(WORK, ignore_errors=True)
    (WORK / "timing").mkdir(parents=True)
    started = time.monotonic()

    orfs = ["make", "--no-print-directory", "-f", flow_home / "Makefile",
            f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"]
    call(orfs, WORK / "flow.log")
    call(orfs + ["run", f"RUN_SCRIPT={FLOW / 'timing.tcl'}"], WORK / "timing.log",
         TIMING_DIR=str(WORK / "timing"))

    # Global density is met by the chip's fill, not by a block of this size, so those rules are off.
    call(["klayout", "-b", "-r", flow_home / DRC_DECK,
          "-rd", f"in_gds={WORK / 'results' / STAGES / '6_final.gds'}",
          "-rd", f"report_file={WORK / 'drc.lyrdb'}",
          "-rd", "densityRules=false", "-rd", "threads=1"], WORK / "drc.log")

    figures = collect(WORK)
    figures["wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    raise SystemExit(run(main))
