"""Reading the "name = number" lines that a bench prints."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_values(text):
    """Every name = number line of a log, as floats; a name given twice keeps the last."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise BenchError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is {number}")
        values[name] = value
    return values


def need(values, name):
    if name not in values:
        raise BenchError(f"the bench printed no {name}")
    return values[name]


def log_from_environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BenchError(f"there is no {path}")
    return path.read_text(errors="replace")


def main(compute):
    """Runs compute(values) on the bench's log and prints its figures; exits 1 on any fault."""
    try:
        figures = compute(read_values(log_from_environment()))
    except BenchError as error:
        print(f"{compute.__module__}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
