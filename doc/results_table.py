#!/usr/bin/env python3
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "column.limits.toml"
USAGE = "usage: python3 doc/results_table.py build/signoff/column/spec/values.csv"


def worst(values, row):
    return min(values) if "min" in row else max(values)


def main(path):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    found = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0]
            found[entry["row"]][corner].append(float(entry["value"]))
            netlists[entry["row"]].add(entry["netlist"])

    print("| Row | Limit | " + " | ".join(CORNERS) + " | Unit | From | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|---|")
    for row in rows:
        name = row["name"]
        limit = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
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
        elif "min" in row:
            status = "met" if min(every) >= row["min"] else "missed"
        else:
            status = "met" if max(every) <= row["max"] else "missed"
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {row.get('unit', '')} | {source} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(USAGE)
    main(sys.argv[1])
