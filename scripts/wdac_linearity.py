#!/usr/bin/env python3
"""DNL, INL and smallest step of the weight DAC from the wdac bench's code table."""

import math
import os
import sys

CODES = 128


class TableError(ValueError):
    pass


def read_table(text):
    """Columns idiff and iwp of an ngspice `print idiff iwp` table, one row a code."""
    columns = None
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "Index":
            if columns is not None and words != columns:
                raise TableError(f"header changes: {words}")
            columns = words
            continue
        if columns is None or not words[0].isdigit():
            continue
        if len(words) != len(columns):
            raise TableError(f"row of {len(words)} fields under {len(columns)} columns: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise TableError(f"bad number in {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"non-finite value in {line!r}")
        index = int(words[0])
        if index in rows:
            raise TableError(f"code {index} twice")
        rows[index] = dict(zip(columns[1:], values))
    if columns is None:
        raise TableError("no table header")
    for name in ("idiff", "iwp"):
        if name not in columns:
            raise TableError(f"no column {name}")
    if sorted(rows) != list(range(CODES)):
        raise TableError(f"expected codes 0 to {CODES - 1}, got {len(rows)} rows")
    return [rows[code]["idiff"] for code in range(CODES)], [rows[code]["iwp"] for code in range(CODES)]


def linearity(levels):
    """Largest |DNL|, largest |INL| against the end-point line and the smallest step, in LSB."""
    if len(levels) < 3:
        raise TableError("too few codes")
    steps = len(levels) - 1
    lsb = (levels[-1] - levels[0]) / steps
    if not lsb > 0:
        raise TableError(f"full scale {levels[-1] - levels[0]:g} is not positive")
    step_lsb = [(levels[k + 1] - levels[k]) / lsb for k in range(steps)]
    inl = [(levels[k] - levels[0]) / lsb - k for k in range(len(levels))]
    return {
        "dnl_lsb": max(abs(step - 1) for step in step_lsb),
        "inl_lsb": max(abs(value) for value in inl),
        "min_step_lsb": min(step_lsb),
    }


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "wdac_codes.txt")
    else:
        print("error: no table given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        with open(path) as table:
            idiff, _ = read_table(table.read())
        figures = linearity(idiff)
    except (OSError, TableError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
