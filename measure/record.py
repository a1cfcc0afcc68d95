"""Writes the record of a mismatch sweep from the folder that `signoff sim --out` left."""

import csv
import re
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from measure.runlog import BenchError, read_values

BOOKKEEPING = {"conversions", "cpu_s"}


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def run_figures(run):
    """Figures of one run: its post script's if it has one, else the deck's."""
    for log in ("post.log", "run.log"):
        path = run / log
        if path.is_file():
            try:
                values = read_values(path.read_text(errors="replace"))
            except BenchError as error:
                return None, str(error)
            values = {k: v for k, v in values.items() if k not in BOOKKEEPING}
            return (values, "") if values else (None, f"{log} holds no figures")
    return None, "no log"


def sample_table(spec):
    """One line for every run, failed ones included, under the figures that any run printed."""
    runs = sorted((run for bench in spec.iterdir() if bench.is_dir()
                   for run in bench.iterdir() if run.is_dir()),
                  key=lambda run: (run.parent.name, natural(run.name)))
    if not runs:
        raise BenchError(f"{spec} holds no runs")
    results = [(run, *run_figures(run)) for run in runs]
    names = []
    for _, values, _ in results:
        for name in values or {}:
            if name not in names:
                names.append(name)
    lines = ["| run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for run, values, fault in results:
        where = f"{run.parent.name} {run.name}"
        if values is None:
            lines.append(f"| {where} | run failed: {fault} |" + " |" * (len(names) - 1))
        else:
            lines.append(f"| {where} | " + " | ".join(f"{values[n]:.6g}" if n in values else "-"
                                                      for n in names) + " |")
    return lines


def source_now():
    commit = subprocess.run(["git", "log", "-1", "--format=%h"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--short", "spice", "benches", "layout"],
                             capture_output=True, text=True).stdout.strip()
    return f"commit {commit}{' with uncommitted changes' if changed else ''}"


def record(folder, command, source=None):
    """source names the commit the sweep ran on, taken before it started."""
    spec = Path(folder) / "spec"
    values = spec / "values.csv"
    table = spec / "table.md"
    for path in (values, table):
        if not path.is_file():
            raise BenchError(f"there is no {path}")
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise BenchError(f"{values} holds no figures")
    columns = {"row", "where", "value", "unit", "netlist"}
    if not columns <= set(rows[0]):
        raise BenchError(f"{values} lacks the columns {sorted(columns - set(rows[0]))}")

    if source is None:
        source = source_now()
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "<!-- written by measure/record.py from the run below; do not edit by hand -->",
        "",
        f"Command: `{command}`",
        "",
        f"Recorded on {when}, from a run on {source}.",
        "",
        table.read_text().strip(),
        "",
        "| row | where | value | unit | netlist |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {r['row']} | {r['where']} | {r['value']} | {r['unit']} | {r['netlist']} |"
              for r in rows]
    lines += ["", "Every run, as its bench printed it:", ""] + sample_table(spec)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if sys.argv[1:] == ["--source"]:
        print(source_now())
        sys.exit(0)
    if len(sys.argv) not in (3, 4):
        print("usage: python3 -m measure.record FOLDER COMMAND [SOURCE] | --source", file=sys.stderr)
        sys.exit(2)
    try:
        sys.stdout.write(record(*sys.argv[1:]))
    except BenchError as error:
        print(f"measure.record: {error}", file=sys.stderr)
        sys.exit(1)
