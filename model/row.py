"""A row of columns through the stage's model, with mismatch from the row bench's samples."""

import argparse
import difflib
import math
import random
import re
import resource
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from measure.record import source_now
from measure.runlog import BenchError, need, read_values
from model.spice import ROOT

TERMS = ("gain", "threshold_mv", "current_p_ua", "current_n_ua")
OFFSET_LIMIT_MV = 2.5
GAIN_LIMITS = (3.96, 4.04)
CYCLE_LIMIT = 12
PROGRESS = 512
LABELS = {"gain": ("capacitor ratio (gain)", "V/V"), "threshold_mv": ("detector's static threshold", "mV"),
          "current_p_ua": ("P source current, mid-swing", "uA"), "current_n_ua": ("N source current, mid-swing", "uA")}
COLUMN = re.compile(r"^column (\d+) done ([01]) cycles (\d+) code (-?\d+) zero (\S+) gain (\S+) pixels((?: \S+)+)$")


def bench_runs(folder):
    """The nominal run's figures and its parameter file, and each sample's figures."""
    runs = Path(folder) / "spec" / "row"
    if not runs.is_dir():
        raise BenchError(f"{runs} is not a folder")
    nominal = None
    samples = {}
    for run in sorted(runs.iterdir()):
        if not run.is_dir():
            continue
        log = run / "command.log"
        if not log.is_file():
            raise BenchError(f"{run.name} has no command.log")
        values = read_values(log.read_text(errors="replace"))
        for name in TERMS:
            need(values, name)
        if run.name == "tt":
            nominal = (values, run / "params.txt")
        elif re.fullmatch(r"tt_sample_\d+", run.name):
            samples[run.name] = values
    if nominal is None:
        raise BenchError(f"{runs} holds no nominal run")
    if not nominal[1].is_file():
        raise BenchError(f"there is no {nominal[1]}")
    if len(samples) < 2:
        raise BenchError(f"{runs} holds {len(samples)} samples, at least 2 are needed")
    return nominal, samples


def statistics(samples):
    """Mean and standard deviation of each term over the samples."""
    result = {}
    for name in TERMS:
        values = [sample[name] for sample in samples.values()]
        mean = sum(values) / len(values)
        spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        result[name] = (mean, spread)
    return result


def draw(count, nominal, terms, seed):
    """Each column's gain, zcd_offset (V), scale_p, scale_n and start code."""
    generator = random.Random(seed)
    columns = []
    for column in range(count):
        gain = generator.gauss(*terms["gain"])
        threshold = generator.gauss(*terms["threshold_mv"])
        current_p = generator.gauss(*terms["current_p_ua"])
        current_n = generator.gauss(*terms["current_n_ua"])
        columns.append({
            "column": column,
            "gain": gain,
            "zcd_offset": 1e-3 * (threshold - nominal["threshold_mv"]),
            "scale_p": current_p / nominal["current_p_ua"],
            "scale_n": current_n / nominal["current_n_ua"],
            "start": generator.randint(-15, 15),
        })
    return columns


def write_columns(columns, path):
    lines = [f"{c['column']} {c['gain']:.9f} {c['zcd_offset']:.12f} {c['scale_p']:.9f} {c['scale_n']:.9f} {c['start']}"
             for c in columns]
    Path(path).write_text("\n".join(lines) + "\n")


def read_columns(lines, count, rows):
    """One result per column of the columns file, each exactly once."""
    found = {}
    for line in lines:
        match = COLUMN.match(line.strip())
        if not match:
            continue
        column = int(match.group(1))
        pixels = [float(value) for value in match.group(7).split()]
        if len(pixels) != rows:
            raise BenchError(f"column {column} gives {len(pixels)} pixels, not {rows}")
        if column in found:
            raise BenchError(f"column {column} is reported twice")
        found[column] = {"column": column, "done": match.group(2) == "1", "cycles": int(match.group(3)),
                         "code": int(match.group(4)), "zero": float(match.group(5)),
                         "gain": float(match.group(6)), "pixels": pixels}
    missing = [column for column in range(count) if column not in found]
    if missing:
        raise BenchError(f"{len(missing)} columns are missing from the testbench's log, the first {missing[0]}")
    for column in found.values():
        if not all(math.isfinite(value) for value in [column["zero"], column["gain"]] + column["pixels"]):
            raise BenchError(f"column {column['column']} has a value that is not finite")
        if not column["gain"] > 0:
            raise BenchError(f"column {column['column']} has a gain of {column['gain']:g}")
    return [found[column] for column in range(count)]


def deviation(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / len(values))


def offset_mv(column):
    """Trimmed offset, input-referred through the column's own gain."""
    return 1000 * column["zero"] / column["gain"]


def figures(results):
    """Spread of the trimmed offset, column fixed-pattern noise, the worst column and the
    columns outside each limit."""
    offsets = [offset_mv(column) for column in results]
    mean_gain = sum(column["gain"] for column in results) / len(results)
    rows = len(results[0]["pixels"])
    row_spreads = [deviation([column["pixels"][row] for column in results]) for row in range(rows)]
    worst = max(results, key=lambda column: abs(offset_mv(column)))
    return {
        "offset_mean_mv": sum(offsets) / len(offsets),
        "offset_sigma_mv": deviation(offsets),
        "offset_min_mv": min(offsets),
        "offset_max_mv": max(offsets),
        "fpn_mv": 1000 * math.sqrt(sum(spread ** 2 for spread in row_spreads) / rows) / mean_gain,
        "gain_min": min(column["gain"] for column in results),
        "gain_max": max(column["gain"] for column in results),
        "worst_cycles": max(column["cycles"] for column in results),
        "worst": worst,
        "outside_offset": [c for c in results if abs(offset_mv(c)) > OFFSET_LIMIT_MV],
        "outside_gain": [c for c in results if not GAIN_LIMITS[0] <= c["gain"] <= GAIN_LIMITS[1]],
        "outside_cycles": [c for c in results if not c["done"] or c["cycles"] > CYCLE_LIMIT],
    }


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, params, columns_path, count, rows, noise, seed, model):
    """Compiles and runs the row in Icarus, printing progress every PROGRESS columns."""
    binary = folder / "row.vvp"
    sources = [ROOT / "rtl" / "cal_search.sv", Path(model), ROOT / "model" / "row_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+columns={columns_path}", f"+rows={rows}",
               f"+noise={noise:.9g}", f"+seed={seed}"]
    start = time.time()
    lines = []
    done = 0
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if line.startswith("column "):
                done += 1
                if done % PROGRESS == 0:
                    print(f"{done} of {count} columns, {time.time() - start:.0f} s", flush=True)
        process.wait()
    log = "".join(lines)
    (folder / "row.log").write_text(log)
    if process.returncode != 0 or "FATAL" in log or "ERROR" in log:
        tail = "\n".join(log.splitlines()[-5:])
        raise BenchError(f"the row's testbench failed:\n{tail}")
    return log.splitlines()


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def column_row(column):
    return [column["column"], f"{offset_mv(column):+.3f}", f"{column['gain']:.4f}", column["cycles"],
            "yes" if column["done"] else "no", column["code"]]


def record(settings, blocks, nominal, terms, result, cpu_s, wall_s):
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    worst = result["worst"]
    lines = [
        "<!-- written by model/row.py from the runs named below; do not edit by hand -->",
        "",
        f"Command: `{settings['command']}`",
        "",
        f"Recorded on {when}, from a run on {settings['source']}. The block terms come from "
        f"`{blocks['command']}` on {blocks['source']} (the nominal run and {blocks['samples']} mismatch "
        f"samples at tt, {blocks['conversions']} conversions in {blocks['cpu_s']:.0f} s of CPU), "
        f"and every figure below comes from the model ({settings['model']}).",
        "",
        f"{settings['columns']} columns, {settings['rows']} rows of pixels from -125 to +125 mV, seed "
        f"{settings['seed']}, StrongARM offset {nominal['strongarm_offset_mv']:.4f} mV and decision noise "
        f"{nominal['strongarm_noise_mv']:.4f} mV rms.",
        "",
    ]
    lines += table(["term", "nominal", "mean", "standard deviation", "unit"],
                   [[label, f"{nominal[name]:.6g}", f"{terms[name][0]:.6g}", f"{terms[name][1]:.4g}", unit]
                    for name, (label, unit) in LABELS.items()])
    lines.append("")
    count = settings["columns"]
    lines += table(["figure", "limit", "value", "columns outside"], [
        ["trimmed offset, input-referred", f"-{OFFSET_LIMIT_MV} to {OFFSET_LIMIT_MV} mV",
         f"{result['offset_min_mv']:+.3f} to {result['offset_max_mv']:+.3f} mV, mean "
         f"{result['offset_mean_mv']:+.3f} mV, {result['offset_sigma_mv']:.3f} mV rms", f"{len(result['outside_offset'])} of {count}"],
        ["gain", f"{GAIN_LIMITS[0]} to {GAIN_LIMITS[1]} V/V",
         f"{result['gain_min']:.4f} to {result['gain_max']:.4f}", f"{len(result['outside_gain'])} of {count}"],
        ["calibration", f"at most {CYCLE_LIMIT} cycles", f"at most {result['worst_cycles']}",
         f"{len(result['outside_cycles'])} of {count}"],
        ["column fixed-pattern noise, input-referred", "none", f"{result['fpn_mv']:.3f} mV rms", "-"],
    ])
    lines += ["", "The worst column (largest trimmed offset):", ""]
    header = ["column", "offset (mV)", "gain", "cycles", "done", "code"]
    lines += table(header, [column_row(worst)])
    outside = sorted({c["column"]: c for key in ("outside_offset", "outside_gain", "outside_cycles")
                      for c in result[key]}.values(), key=lambda c: c["column"])
    lines += ["", "Columns outside a limit:", ""]
    lines += table(header, [column_row(column) for column in outside]) if outside else ["none"]
    lines += ["", f"CPU {cpu_s:.0f} s, wall {wall_s:.0f} s."]
    committed = ROOT / "model" / "hilt_ramp.sv"
    model = ROOT / settings["model"]
    if model.resolve() != committed.resolve():
        change = difflib.unified_diff(committed.read_text().splitlines(), model.read_text().splitlines(),
                                      "model/hilt_ramp.sv", str(settings["model"]), lineterm="")
        lines += ["", "The model differs from model/hilt_ramp.sv of that commit as follows:", "", "```diff"]
        lines += list(change) + ["```"]
    return "\n".join(lines) + "\n"


def model_name(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_source(folder):
    path = Path(folder) / "source.txt"
    if not path.is_file():
        raise BenchError(f"there is no {path}")
    lines = path.read_text().splitlines()
    if len(lines) != 2:
        raise BenchError(f"{path} is garbled")
    return {"command": lines[0], "source": lines[1]}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the folder that make row-blocks left")
    parser.add_argument("--columns", type=int, default=4096)
    parser.add_argument("--rows", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--record", help="the record to write")
    parser.add_argument("--command", default="python3 -m model.row")
    parser.add_argument("--model", default=str(ROOT / "model" / "hilt_ramp.sv"))
    args = parser.parse_args()
    if args.columns < 2 or args.rows < 2:
        raise BenchError("a row needs at least 2 columns and 2 rows")
    start = time.time()
    cpu = child_cpu()
    source = source_now()

    (nominal, params), samples = bench_runs(args.run)
    blocks = read_source(args.run)
    blocks["samples"] = len(samples)
    runs = [nominal] + list(samples.values())
    blocks["conversions"] = sum(int(need(values, "conversions")) for values in runs)
    blocks["cpu_s"] = sum(need(values, "cpu_s") for values in runs)
    for name in ("strongarm_noise_mv", "strongarm_offset_mv"):
        need(nominal, name)
    terms = statistics(samples)
    for name in TERMS:
        mean, spread = terms[name]
        print(f"{name}: nominal {nominal[name]:.6g}, mean {mean:.6g}, sigma {spread:.4g}")

    folder = Path(args.run) / f"row_{args.columns}"
    folder.mkdir(parents=True, exist_ok=True)
    columns_path = folder / "columns.txt"
    write_columns(draw(args.columns, nominal, terms, args.seed), columns_path)
    lines = simulate(folder, params, columns_path, args.columns, args.rows,
                     1e-3 * nominal["strongarm_noise_mv"], args.seed, args.model)
    result = figures(read_columns(lines, args.columns, args.rows))

    cpu_s = time.process_time() + child_cpu() - cpu
    wall_s = time.time() - start
    worst = result["worst"]
    print(f"offset_mean_mv = {result['offset_mean_mv']:.4f}")
    print(f"offset_sigma_mv = {result['offset_sigma_mv']:.4f}")
    print(f"offset_min_mv = {result['offset_min_mv']:.4f}")
    print(f"offset_max_mv = {result['offset_max_mv']:.4f}")
    print(f"fpn_mv = {result['fpn_mv']:.4f}")
    print(f"gain_min = {result['gain_min']:.5f}")
    print(f"gain_max = {result['gain_max']:.5f}")
    print(f"worst_cycles = {result['worst_cycles']}")
    print(f"worst_column = {worst['column']}")
    print(f"worst_offset_mv = {offset_mv(worst):.4f}")
    print(f"outside_offset = {len(result['outside_offset'])}")
    print(f"outside_gain = {len(result['outside_gain'])}")
    print(f"outside_cycles = {len(result['outside_cycles'])}")
    print(f"cpu_s = {cpu_s:.1f}")
    print(f"wall_s = {wall_s:.0f}")
    if args.record:
        settings = {"command": args.command, "source": source, "columns": args.columns, "rows": args.rows,
                    "seed": args.seed, "model": model_name(args.model)}
        Path(args.record).write_text(record(settings, blocks, nominal, terms, result, cpu_s, wall_s))

    # the record keeps the columns outside a limit, and the target fails on them
    if any(result[key] for key in ("outside_offset", "outside_gain", "outside_cycles")):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"model.row: {error}", file=sys.stderr)
        sys.exit(1)
