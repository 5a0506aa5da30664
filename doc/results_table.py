#!/usr/bin/env python3
import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
LIMITS = SIGNOFF / "column.limits.toml"
OWN = SIGNOFF / "column.toml"
USAGE = "usage: python3 doc/results_table.py build/signoff/column [--rst]"

# Where each bench's figure comes from. Column benches simulate every leaf block's extracted netlist,
# with the pixel's MRD and MRS and the lines as schematic.
SOURCES = {
    "model": "model",
    "model_plain": "model",
    "model_exposure": "model",
    "sequencer": "RTL with model",
    "reset": "RTL",
    "flow": "routed layout",
    "conveyor_zx": "extracted conveyor",
    "amplifier_ol": "extracted amplifier",
    "sampler_cds": "extracted sampler",
    "level_shifter_edge": "extracted level shifter",
    "junctions": "schematic pixel",
}
EXTRACTED = "extracted core"


def worst(values, row):
    if "min" in row and "max" in row:
        return min(values) if min(values) < row["min"] else max(values)
    return min(values) if "min" in row else max(values)


def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    return text + (" (stretch)" if row.get("stretch") else "")


def lines(rows, found):
    """Each row as cells: name, limit, one per corner, unit, source, status."""
    for row in rows:
        name = row["name"]
        cells = []
        for corner in CORNERS:
            values = found[name].get(corner)
            if values:
                cells.append(f"{worst(values, row):.4g}")
            elif corner not in row.get("corners", ["tt"] if "samples" in row else CORNERS):
                cells.append("")
            else:
                cells.append("not run")
        every = [value for values in found[name].values() for value in values]
        if not every:
            status = "open"
        else:
            low = min(every) >= row["min"] if "min" in row else True
            high = max(every) <= row["max"] if "max" in row else True
            status = "met" if low and high else "missed"
        source = SOURCES.get(row["figure"].split(".")[0], EXTRACTED)
        yield [name, limit_text(row), *cells, row.get("unit", ""), source, status]


def markdown(table):
    header = ["Row", "Limit", *CORNERS, "Unit", "From", "Status"]
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    for cells in table:
        print("| " + " | ".join(cells) + " |")


def restructured(table):
    header = ["Row", "Limit", *CORNERS, "Unit", "From", "Status"]
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cells in [header, *table]:
        print(f"   * - {cells[0]}")
        for cell in cells[1:]:
            print(f"     - {cell}".rstrip())


def gain_spread(spec):
    """Sigma over mean of the column's mean gain over the fixed-seed mismatch samples, in %."""
    means = []
    for log in sorted(spec.glob("fpn/*_sample_*/post.log")):
        found = re.search(r"(?m)^gain_mean_v_per_v = (\S+)$", log.read_text())
        if not found:
            sys.exit(f"{log}: no gain_mean_v_per_v")
        means.append(float(found[1]))
    if len(means) < 2:
        sys.exit(f"{spec}: fewer than two fpn samples")
    return len(means), float(np.mean(means)), 100 * float(np.std(means, ddof=1) / np.mean(means))


def main(run, rst):
    spec = Path(run) / "spec"
    found = defaultdict(lambda: defaultdict(list))
    with open(spec / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            found[entry["row"]][corner].append(float(entry["value"]))

    for title, source in [("Rows of the specification", LIMITS), ("Rows of the project's own", OWN)]:
        print(f"{title}:")
        print()
        table = list(lines(tomllib.loads(source.read_text()).get("spec", []), found))
        restructured(table) if rst else markdown(table)
        print()

    count, mean, spread = gain_spread(spec)
    print(f"Mean gain over the {count} fpn samples at tt: {mean:.4f} V/V, sigma {spread:.3f}% of the mean.")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--rst"]
    if len(arguments) != 1:
        sys.exit(USAGE)
    main(arguments[0], "--rst" in sys.argv[1:])
