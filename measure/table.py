import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Bad or missing bench data. The script exits non-zero with the message."""


class Table:
    """One wrdata file: vector names from the header and a row-by-column array."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = list(names)
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        positions = [k for k, known in enumerate(self.names) if known == name]
        if not positions:
            raise MeasureError(
                f"{self.path.name}: no column '{name}' (header has {' '.join(self.names)})")

        # wrdata repeats a name for the scale and for complex vectors (real, imaginary)
        first = self.data[:, positions[0]]
        for position in positions[1:]:
            if not np.array_equal(first, self.data[:, position]):
                raise MeasureError(f"{self.path.name}: column '{name}' is ambiguous")
        return first.copy()

    def need_rows(self, count, purpose):
        if len(self) < count:
            raise MeasureError(
                f"{self.path.name}: {len(self)} rows, {purpose} needs at least {count}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, min_rows=1):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path.name}: empty file")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path.name}: no header of vector names on line {header_line}")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path.name}: line {number} has {len(fields)} values, header has {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path.name}: line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path.name}: line {number}: value '{field}' is not finite")
            row.append(value)
        rows.append(row)

    table = Table(path, names, np.array(rows, dtype=float).reshape(len(rows), len(names)))
    if len(table) == 0:
        raise MeasureError(f"{path.name}: header only, no data rows")
    table.need_rows(min_rows, "the measurement")
    return table


# CHECKS ON ARRAYS

def need_points(values, count, what):
    if len(values) < count:
        raise MeasureError(f"{what}: {len(values)} points, at least {count} needed")


def need_increasing(values, what):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what} is not strictly increasing")


# RUN FOLDER AND OUTPUT

def run_folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(name)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return folder


def emit(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}")


def run(main):
    """Call a script's main() and turn a MeasureError into a one-line message and exit code 1."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
