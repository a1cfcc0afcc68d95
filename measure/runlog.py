"""Reading the "name = number" lines that a bench prints."""

import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


class Values(dict):
    """Figures of a log that read as one finite number each.

    A deck's loops print the same measure once a pass, and ngspice adds its own
    words to some measures, so such names are not thrown out at once. They are kept
    in faults instead, and a script that needs one of them fails.
    """

    def __init__(self):
        super().__init__()
        self.faults = {}


def read_values(text):
    values = Values()
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, number = match.groups()
        if name in values or name in values.faults:
            values.pop(name, None)
            values.faults[name] = "printed more than once"
            continue
        try:
            value = float(number)
        except ValueError:
            values.faults[name] = f"not a number: {number!r}"
            continue
        if not math.isfinite(value):
            values.faults[name] = f"not finite: {number!r}"
            continue
        values[name] = value
    return values


def need(values, name):
    fault = getattr(values, "faults", {}).get(name)
    if fault:
        raise BenchError(f"{name} is {fault}")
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
