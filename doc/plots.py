"""Datasheet plots and results table from one run of signoff."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.runlog import BenchError, need, read_values  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "signoff"
LEVELS = ROOT / "benches" / "harness" / "levels.inc"
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"
STAGE = "hilt_ramp"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]
TITLES = {
    "hilt_ramp": "Stage",
    "hilt_ramp_core": "Drawn core, each block alone on its own bench",
}
COMMAND_SOURCES = {
    "model": "model against the stage",
    "logic": "RTL around the model",
    "flow": "OpenROAD flow",
}
COMMAND_NOTES = {
    "model against the stage": "the model with parameters from block decks (core extracted) against the stage with its core extracted",
    "RTL around the model": "cal_search's RTL in Icarus around the model, with parameters from block decks (core extracted)",
    "OpenROAD flow": "cal_search through the stock flow, slow and fast Liberty corners",
}
PARASITICS = {"c": "capacitance only", "rc": "resistance and capacitance"}

FIGURES = [
    ("transfer.png", "inl", "Held output against input at each corner, and the INL of what the SAR keeps, "
     "output-referred, against the held output"),
    ("offset.png", "offset", "Input-referred offset before and after trim, each mismatch sample at each corner"),
    ("noise.png", "noise", "Input-referred noise terms against temperature at tt, an estimate from .noise "
     "and kT/C"),
    ("trip.png", "frame", "Trip time against input in the calibrated frame, the clipped pixels at "
     "-300 and +300 mV included"),
    ("startup.png", "startup", "SAR plates against their settled value after vdd alone ramps up over "
     "500 ns with no forced reset, and the count of conversions to discard at each corner"),
    ("power.png", "power", "Supply power of the whole stage at tt as the power bench measures it"),
]
SOURCE_WORDS = {"core extracted": "stage with its core extracted", "extracted": "extracted layout",
                "schematic": "schematic"}

# 600 x 400 px
SIZE = (6.0, 4.0)
DPI = 100


# configurations

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def load_configuration(path):
    """A configuration with its included limits merged under it."""
    own = load_toml(path)
    merged = {}
    if "include" in own:
        merged = load_toml(ROOT / own["include"])
    for key, value in own.items():
        if key in ("spec", "bench", "cell", "fault") and key in merged:
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    merged["name"] = Path(path).stem
    return merged


def configurations():
    paths = sorted(p for p in SIGNOFF.glob("*.toml") if not p.name.endswith(".limits.toml"))
    if not paths:
        raise BenchError(f"no configuration in {SIGNOFF}")
    return [load_configuration(path) for path in paths]


def extracted_cells(configuration):
    """Cells simulated from their extracted layout, with the parasitics the configuration asks for."""
    library = configuration.get("library", {})
    cells = {}
    if "layout" in library:
        for name in library.get("cells", []):
            cells[name] = library.get("parasitics", "c")
    for cell in configuration.get("cell", []):
        if "layout" in cell:
            cells[cell["name"]] = cell.get("parasitics", "c")
    return cells


def read_pending(path=SIGNOFF / "pending"):
    pending = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    for line in text.splitlines():
        if line.strip():
            key, _, reason = line.partition("  ")
            pending[key.strip()] = reason.strip()
    return pending


# run outputs

def read_values_csv(path):
    """Rows of values.csv as (row, where, value, unit); anything unreadable is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != CSV_HEADER:
        raise BenchError(f"{path} does not start with the header {','.join(CSV_HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(CSV_HEADER) or not all(field.strip() for field in line[:4]):
            raise BenchError(f"{path}, line {number}: expected {len(CSV_HEADER)} fields")
        try:
            value = float(line[2])
        except ValueError:
            raise BenchError(f"{path}, line {number}: {line[2]!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise BenchError(f"{path}, line {number}: {line[2]!r} is not finite")
        rows.append((line[0], line[1], value, line[3]))
    if not rows:
        raise BenchError(f"{path} holds no values")
    return rows


def read_log(path):
    try:
        return read_values(Path(path).read_text(errors="replace"))
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error


def bench_runs(run, bench):
    folder = Path(run) / STAGE / "spec" / bench
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not runs:
        raise BenchError(f"{folder} holds no runs")
    return runs


def cells_of_bench(folder, library):
    """Library cells that a bench's netlist defines, from the first of its runs."""
    runs = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not runs:
        raise BenchError(f"{folder} holds no runs")
    path = runs[0] / "cells.spice"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE))
    return [cell for cell in library if cell in defined]


def source_of(configuration, bench, spec_folder):
    """Source of a bench's figures: a short name, and the cells it took from layout and from schematic."""
    benches = {b["name"]: b for b in configuration.get("bench", [])}
    if bench in benches and "command" in benches[bench]:
        return COMMAND_SOURCES.get(bench, "command bench"), [], []
    library = configuration.get("library", {}).get("cells", [])
    used = cells_of_bench(spec_folder / bench, library)
    if not used:
        raise BenchError(f"bench {bench} uses none of the library cells {', '.join(library)}")
    extracted = extracted_cells(configuration)
    drawn = [(cell, PARASITICS.get(extracted[cell], extracted[cell]))
             for cell in used if cell in extracted]
    schematic = [cell for cell in used if cell not in extracted]
    if not schematic:
        name = "extracted"
    elif not drawn:
        name = "schematic"
    else:
        name = "core extracted"
    return name, drawn, schematic


def listed(words):
    words = sorted(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def legend_lines(legend, configuration):
    lines = []
    for name, (drawn, schematic) in legend.items():
        parts = []
        if drawn:
            kinds = listed({kind for _, kind in drawn})
            parts.append(f"{listed({cell for cell, _ in drawn})} from the extracted layout ({kinds})")
        if schematic:
            kind = "schematics" if len(schematic) > 1 else "a schematic"
            parts.append(f"{listed(schematic)} as {kind} with estimated wire loads")
        if not parts:
            benches = {b["name"]: b for b in configuration.get("bench", [])}
            commands = sorted(b["command"] for bench, b in benches.items()
                              if "command" in b and COMMAND_SOURCES.get(bench, "command bench") == name)
            parts.append(listed(f"`{c}`" for c in commands) + f", {COMMAND_NOTES.get(name, 'no netlist')}")
        lines.append(f"- {name}: {', '.join(parts)}.")
    return lines


# results table

def margin(value, low=None, high=None):
    """Distance inside the limits, negative outside; None for a row without limits."""
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances) if distances else None


def worst_margin(values, low=None, high=None):
    margins = [margin(value, low, high) for value in values]
    margins = [m for m in margins if m is not None]
    return min(margins) if margins else None


def number(value, signed=False):
    if float(value).is_integer() and abs(value) < 1e6:
        text = str(int(value))
    else:
        text = f"{value:#.4g}"
    if signed and value > 0:
        text = "+" + text
    return text


def limit_text(spec):
    low, high, unit = spec.get("min"), spec.get("max"), spec["unit"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return "none"


def split_where(where):
    corner, _, rest = where.partition(" ")
    sample = re.fullmatch(r"sample (\d+)", rest)
    if sample:
        return corner, "", True
    return corner, canonical_qualifier(rest.split()), False


def canonical_qualifier(words):
    """One spelling of a run's conditions: key=value words by name, then the temperature."""
    temperatures = []
    others = []
    for word in words:
        temperature = re.fullmatch(r"temp=(-?[\d.]+)", word)
        if temperature:
            temperatures.append(f"{temperature.group(1)} C")
        elif word:
            others.append(word)
    return " ".join(sorted(others) + temperatures)


def expected_corners(spec, configuration):
    corners = spec.get("corners") or [c["name"] for c in configuration.get("corner", [])]
    qualifiers = [""]
    for key, values in spec.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        words = [f"temp={number(v)}" if key == "temp" else f"{key}={v:g}" for v in values]
        qualifiers = [" ".join(filter(None, (q, w))) for q in qualifiers for w in words]
    return [(corner, canonical_qualifier(qualifier.split())) for corner in corners
            for qualifier in qualifiers]


def status_text(spec, line_margin, pending_key, pending):
    if line_margin is None:
        return "reported"
    stretch = " (stretch)" if spec.get("stretch") else ""
    if line_margin >= 0:
        return "met" + stretch
    if pending_key in pending:
        return "missed, on the pending list"
    return "missed" + stretch


def results_table(configuration, rows, spec_folder, pending):
    """Markdown lines of one configuration: every row at every corner, and the sources' legend."""
    specs = {spec["name"]: spec for spec in configuration.get("spec", [])}
    for row, where, _, unit in rows:
        if row not in specs:
            raise BenchError(f"values.csv has row {row}, which {configuration['name']} does not define")
        if unit != specs[row]["unit"]:
            raise BenchError(f"values.csv gives {row} at {where} in {unit}, not {specs[row]['unit']}")

    lines = ["| row | corner | value | limit | margin | source | status |",
             "|---|---|---|---|---|---|---|"]
    legend = {}
    for name, spec in specs.items():
        groups = {}
        for row, where, value, _ in rows:
            if row == name:
                corner, qualifier, sampled = split_where(where)
                groups.setdefault((corner, qualifier), ([], sampled))[0].append(value)
        for key in expected_corners(spec, configuration):
            groups.setdefault(key, ([], False))

        key = f"{configuration['name']}:spec:{name}"
        for (corner, qualifier), (values, sampled) in groups.items():
            where = f"{corner}, {qualifier}" if qualifier else corner
            if not values:
                reason = pending.get(key)
                status = f"pending: {reason}" if reason else "not run"
                lines.append(f"| {name} | {where} | | {limit_text(spec)} | | | {status} |")
                continue
            bench = spec["figure"].split(".")[0]
            source, drawn, schematic = source_of(configuration, bench, spec_folder)
            cells = legend.setdefault(source, (set(), set()))
            cells[0].update(drawn)
            cells[1].update(schematic)
            signed = min(values) < 0 or (spec.get("min") is not None and spec["min"] < 0)
            if sampled:
                value_text = (f"{number(min(values), signed)} to {number(max(values), signed)} "
                              f"{spec['unit']} ({len(values)} samples)")
            else:
                value_text = f"{number(values[0], signed)} {spec['unit']}"
            line_margin = worst_margin(values, spec.get("min"), spec.get("max"))
            margin_text = "" if line_margin is None else f"{number(line_margin)} {spec['unit']}"
            status = status_text(spec, line_margin, key, pending)
            lines.append(f"| {name} | {where} | {value_text} | {limit_text(spec)} | "
                         f"{margin_text} | {source} | {status} |")
    lines.append("")
    lines += legend_lines(legend, configuration)
    return lines


def results_section(run, run_name, configs, pending):
    lines = [BEGIN,
             "",
             f"The tables below are generated by doc/plots.py from the values.csv of {run_name}.",
             "The margin is the distance inside the nearest limit of the specification (negative "
             "outside it), taken at the worst sample where a row has several.",
             ""]
    for configuration in configs:
        folder = Path(run) / configuration["name"] / "spec"
        rows = read_values_csv(folder / "values.csv")
        lines.append(f"### {TITLES.get(configuration['name'], configuration['name'])}")
        lines.append("")
        lines += results_table(configuration, rows, folder, pending)
        lines.append("")
    stage = next(c for c in configs if c["name"] == STAGE)
    lines += ["### Plots", ""]
    for file, bench, caption in FIGURES:
        source = source_of(stage, bench, Path(run) / STAGE / "spec")[0]
        lines += [f"![{file}]({file})", "",
                  f"{caption} ({bench} bench, {SOURCE_WORDS.get(source, source)}, {run_name}).", ""]
    lines.append(END)
    return "\n".join(lines)


def write_section(datasheet, section):
    try:
        text = Path(datasheet).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {datasheet}: {error}") from error
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise BenchError(f"{datasheet} needs exactly one {BEGIN} before one {END}")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(datasheet).write_text(head + section + tail)


# linearity

def level_order(path=LEVELS):
    """Level of each measured conversion of the inl bench, and the input of each level in V."""
    text = Path(path).read_text()
    order = re.search(r"compose order values ([\d ]+)", text)
    if not order:
        raise BenchError(f"{path} gives no level order")
    levels = {int(k): float(v) for k, v in re.findall(r"\blv(\d+)=(-?[\d.]+)", text)}
    if not levels or sorted(levels) != list(range(len(levels))):
        raise BenchError(f"{path} gives no levels lv0, lv1 and so on")
    return [int(k) for k in order.group(1).split()], [levels[k] for k in range(len(levels))]


def transfer(values, order, inputs):
    """Output and INL (mV, output-referred) of each in-range level, from one inl run log.

    Each level is taken from its first conversion, as the bench does, so the repeats of
    0 V after the ends of the range stay out of the line.
    """
    ratio = need(values, "sar_ratio")
    if ratio <= 0:
        raise BenchError(f"sar_ratio is {ratio}")
    kept, held = {}, {}
    for k, level in enumerate(order):
        if level < len(inputs) and level not in kept:
            kept[level] = need(values, f"sar_{k}")
            held[level] = need(values, f"held_{k}")
    if sorted(kept) != list(range(len(inputs))):
        raise BenchError("the level order does not visit every level")
    first, last = 0, len(inputs) - 1
    slope = (kept[last] - kept[first]) / (inputs[last] - inputs[first])
    inl = [1000 * (kept[k] - kept[first] - slope * (inputs[k] - inputs[first])) / ratio
           for k in range(len(inputs))]
    return [held[k] for k in range(len(inputs))], inl


# plots

def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    return fig, axes


def save(fig, path, note, run_name):
    fig.text(0.01, 0.01, f"{note}; {run_name}", fontsize=6, color="0.35")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py",
                                         "Description": f"generated by doc/plots.py from {run_name}"})
    plt.close(fig)


def corner_names(configuration):
    return [c["name"] for c in configuration.get("corner", [])]


def plot_transfer(run, run_name, corners, source, out):
    order, inputs = level_order()
    fig, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=False)
    for corner in corners:
        values = read_log(Path(run) / STAGE / "spec" / "inl" / corner / "run.log")
        outputs, inl = transfer(values, order, inputs)
        printed = need(values, "inl_mv")
        if abs(max(abs(x) for x in inl) - printed) > 0.01 + 1e-3 * printed:
            raise BenchError(f"inl at {corner}: the plotted curve peaks at "
                             f"{max(abs(x) for x in inl):.4f} mV, the bench printed {printed:.4f}")
        upper.plot([1000 * x for x in inputs], outputs, "o-", markersize=3, label=corner)
        lower.plot(outputs, inl, "o-", markersize=3, label=corner)
    upper.set_xlabel("input, reset minus signal (mV)")
    upper.set_ylabel("held output (V)")
    upper.legend(fontsize=7)
    upper.grid(alpha=0.3)
    lower.set_xlabel("held output (V)")
    lower.set_ylabel("INL on the SAR (mV)")
    lower.grid(alpha=0.3)
    save(fig, out / "transfer.png", f"inl bench, {source}", run_name)


def spec_named(configuration, name):
    for spec in configuration.get("spec", []):
        if spec["name"] == name:
            return spec
    raise BenchError(f"{configuration['name']} has no row {name}")


def plot_offset(rows, run_name, corners, limits, source, out):
    fig, axes = figure()
    for index, (row, label, marker) in enumerate((("offset_untrimmed", "before trim", "x"),
                                                  ("offset", "after trim", "o"))):
        for position, corner in enumerate(corners):
            values = [v for r, w, v, _ in rows if r == row and w.split(" ")[0] == corner]
            if not values:
                raise BenchError(f"values.csv has no {row} at {corner}")
            x = [position + (index - 0.5) * 0.3] * len(values)
            axes.plot(x, values, marker, color=f"C{index}", label=label if position == 0 else None)
    axes.axhspan(limits["min"], limits["max"], color="C2", alpha=0.1, label="limit after trim")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("input-referred offset (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(fig, out / "offset.png", f"offset bench, mismatch samples, {source}", run_name)


def plot_noise(run, run_name, limit, source, out):
    terms = {"top_ktc_uv": "top-plate kT/C", "preamp_uv": "preamplifier",
             "switch_ktc_uv": "output switch kT/C", "sources_uv": "sources and switches",
             "noise_uv": "total"}
    points = []
    for folder in bench_runs(run, "noise"):
        values = read_log(folder / "post.log")
        points.append((need(values, "temp_c"), {name: need(values, name) for name in terms}))
    points.sort(key=lambda point: point[0])
    fig, axes = figure()
    temperatures = [t for t, _ in points]
    for name, label in terms.items():
        style = "o-" if name == "noise_uv" else "o--"
        axes.plot(temperatures, [p[name] for _, p in points], style, markersize=4, label=label)
    axes.axhline(limit, color="red", linewidth=0.8, label="limit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("input-referred noise (uVrms)")
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(fig, out / "noise.png", f"noise bench, estimate from .noise and kT/C, {source}", run_name)


def plot_trip(run, run_name, corners, source, out):
    fig, axes = figure()
    for corner in corners:
        values = read_log(Path(run) / STAGE / "spec" / "frame" / corner / "run.log")
        samples = []
        k = 0
        while f"vin_{k}" in values:
            samples.append((need(values, f"vin_{k}"), need(values, f"trip_ns_{k}")))
            k += 1
        if not samples:
            raise BenchError(f"the frame run at {corner} printed no vin_0")
        samples.sort()
        axes.plot([1000 * v for v, _ in samples], [t for _, t in samples], "o-", markersize=4,
                  label=corner)
    axes.axhline(520, color="0.5", linewidth=0.8, linestyle=":")
    axes.axhline(890, color="0.5", linewidth=0.8, linestyle=":")
    axes.text(0.01, 0.5, "ph_t from 520 to 890 ns", transform=axes.transAxes, fontsize=7)
    axes.set_xlabel("input, reset minus signal (mV)")
    axes.set_ylabel("trip time in the period (ns)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(fig, out / "trip.png", f"frame bench, {source}", run_name)


def plot_startup(run, run_name, corners, source, out):
    fig, axes = figure()
    for corner in corners:
        values = read_log(Path(run) / STAGE / "spec" / "startup" / corner / "run.log")
        settled = need(values, "settled_sar_v")
        count = need(values, "discard_conversions")
        errors = []
        k = 0
        while f"sar_{k}" in values:
            errors.append((k, 1000 * abs(need(values, f"sar_{k}") - settled)))
            k += 1
        if not errors:
            raise BenchError(f"the startup run at {corner} printed no sar_0")

        # the settled value is the last conversion, which would sit at zero on a log scale
        errors = [(k, error) for k, error in errors if error > 0]
        axes.semilogy([k for k, _ in errors], [e for _, e in errors], "o-", markersize=4,
                      label=f"{corner}: discard {number(count)}")
    axes.axhline(0.5, color="0.5", linewidth=0.8, linestyle=":", label="0.5 mV, the bench's count")
    axes.set_xlabel("conversion after the supply ramp")
    axes.set_ylabel("SAR plates off their settled value (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(fig, out / "startup.png", f"startup bench, {source}", run_name)


def plot_power(run, run_name, supply, limits, source, out):
    values = read_log(Path(run) / STAGE / "spec" / "power" / "tt" / "run.log")
    bars = {"first three conversions,\none clipped (power)": need(values, "power_uw"),
            "clipped pixels\n(power_saturated)": need(values, "power_saturated_uw"),
            "idle, between\nconversions": supply * need(values, "idle_ua")}
    fig, axes = figure()
    axes.bar(list(bars), list(bars.values()), color=["C0", "C1", "C2"], width=0.5)
    for position, value in enumerate(bars.values()):
        axes.text(position, value, f"{value:.2f}", ha="center", va="bottom", fontsize=8)
    for (label, limit), style in zip(limits, ("-", "--")):
        axes.axhline(limit, color="red", linewidth=0.8, linestyle=style,
                     label=f"{label}, {number(limit)} uW")
    axes.set_ylabel(f"supply power at {supply:g} V (uW)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    save(fig, out / "power.png", f"power bench at tt, whole stage from vdd, {source}", run_name)


def make_plots(run, run_name, stage, out):
    spec_folder = Path(run) / STAGE / "spec"
    rows = read_values_csv(spec_folder / "values.csv")
    corners = corner_names(stage)

    def source(bench):
        return source_of(stage, bench, spec_folder)[0]

    supply = next(c["vdd"] for c in stage["corner"] if c["name"] == "tt")
    plot_transfer(run, run_name, corners, source("inl"), out)
    plot_offset(rows, run_name, corners, spec_named(stage, "offset"), source("offset"), out)
    plot_noise(run, run_name, spec_named(stage, "noise")["max"], source("noise"), out)
    plot_trip(run, run_name, corners, source("frame"), out)
    plot_startup(run, run_name, corners, source("startup"), out)
    power_limits = [(name, spec_named(stage, name)["max"]) for name in ("power", "power_8uw")]
    plot_power(run, run_name, supply, power_limits, source("power"), out)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder that signoff wrote, with one folder a configuration")
    parser.add_argument("run_name", help="words naming the run, printed on every figure")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    options = parser.parse_args(arguments)
    try:
        if not options.run_name.strip():
            raise BenchError("the run needs a name")
        configs = configurations()
        stage = next((c for c in configs if c["name"] == STAGE), None)
        if stage is None:
            raise BenchError(f"there is no configuration {STAGE}")
        pending = read_pending()
        section = results_section(options.run, options.run_name, configs, pending)
        make_plots(options.run, options.run_name, stage, Path(options.out))
        write_section(options.datasheet, section)
    except BenchError as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
