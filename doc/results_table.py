#!/usr/bin/env python3
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SIGNOFF = Path(__file__).resolve().parents[1] / "signoff"
LIMITS = SIGNOFF / "column.limits.toml"
OWN = SIGNOFF / "column.toml"
USAGE = "usage: python3 doc/results_table.py build/signoff/column/spec/values.csv"


def worst(values, row):
    if "min" in row and "max" in row:
        return min(values) if min(values) < row["min"] else max(values)
    return min(values) if "min" in row else max(values)


def main(path):
    found = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            found[entry["row"]][corner].append(float(entry["value"]))
            netlists[entry["row"]].add(entry["netlist"])

    for title, source in [("Rows of the specification", LIMITS), ("Rows of the project's own", OWN)]:
        print(f"{title}:")
        print()
        table(tomllib.loads(source.read_text()).get("spec", []), found, netlists)
        print()


def table(rows, found, netlists):
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Unit | From | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for row in rows:
        name = row["name"]
        if "min" in row and "max" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            limit = f"at least {row['min']:g}"
        else:
            limit = f"at most {row['max']:g}"
        if row.get("stretch"):
            limit += " (stretch)"
        cells = []
        for corner in CORNERS:
            values = found[name].get(corner)
            if values:
                cells.append(f"{worst(values, row):.4g}")
            elif corner not in row.get("corners", ["tt"] if "samples" in row else CORNERS):
                cells.append("")
            else:
                cells.append("not run")
        source = ", ".join(sorted(netlists[name])) or "no bench yet"
        every = [value for values in found[name].values() for value in values]
        if not every:
            status = "open"
        else:
            low = min(every) >= row["min"] if "min" in row else True
            high = max(every) <= row["max"] if "max" in row else True
            status = "met" if low and high else "missed"
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {row.get('unit', '')} | {source} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(USAGE)
    main(sys.argv[1])
