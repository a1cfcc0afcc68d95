"""Largest drain-source, gate-source and gate-drain voltage of every cds_sampler device.

The stress bench writes the waveforms of every net that a sampler device touches, named
as the stage bench names them. The devices and their nets come from the netlist that the
run simulated (its deck and cells), so a device added to the sampler is read without a
change here, and a net that the bench did not write fails the run.
"""

import os
import sys
from pathlib import Path

from measure.runlog import BenchError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FILES = ("stress_dark_reset.dat", "stress_bright_set.dat")
GROUND = "0"


def statements(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("a netlist starts with a continuation line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [" ".join(line.lower().split()) for line in joined]


def subckt_ports(lines, name):
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and len(words) > 2 and words[1] == name:
            return words[2:]
    raise BenchError(f"no subcircuit {name}")


def instance_nodes(lines, subckt):
    """Nodes of the one instance of subckt among lines."""
    found = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] == subckt:
            found.append((words[0], words[1:-1]))
    if len(found) != 1:
        raise BenchError(f"{len(found)} instances of {subckt}, where one is needed")
    return found[0]


def body(lines, name):
    """Statements between .subckt name and its .ends."""
    inside = False
    kept = []
    for line in lines:
        words = line.split()
        if words[0] == ".subckt" and words[1:2] == [name]:
            inside = True
        elif words[0] == ".ends" and inside:
            return kept
        elif inside:
            kept.append(line)
    raise BenchError(f"subcircuit {name} has no body")


def mos_devices(lines):
    """(name, drain, gate, source) of every MOS instance."""
    devices = []
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0].startswith("x") and words[-1] in MOS_MODELS:
            if len(words) != 6:
                raise BenchError(f"a MOS instance needs four nets: {line}")
            devices.append((words[0], words[1], words[2], words[3]))
    return devices


def sampler_nets(sampler_text, stage_text, harness_text):
    """Each sampler net and the name of its waveform in the stage bench."""
    sampler = statements(sampler_text)
    stage = statements(stage_text)
    harness = statements(harness_text)

    sampler_ports = subckt_ports(sampler, "cds_sampler")
    stage_ports = subckt_ports(stage, "hilt_ramp")
    sampler_name, in_stage = instance_nodes(body(stage, "hilt_ramp"), "cds_sampler")
    stage_name, in_bench = instance_nodes(harness, "hilt_ramp")
    if len(in_stage) != len(sampler_ports) or len(in_bench) != len(stage_ports):
        raise BenchError("an instance and its subcircuit differ in their number of ports")

    bench_of_stage = dict(zip(stage_ports, in_bench))

    def in_bench_of(stage_net):
        if stage_net in bench_of_stage:
            return bench_of_stage[stage_net]
        return f"{stage_name}.{stage_net}"

    port_map = {port: in_bench_of(net) for port, net in zip(sampler_ports, in_stage)}
    devices = mos_devices(body(sampler, "cds_sampler"))
    if not devices:
        raise BenchError("the sampler has no MOS devices")
    nets = {}
    for _, *terminals in devices:
        for net in terminals:
            nets[net] = port_map.get(net, f"{stage_name}.{sampler_name}.{net}")
    return devices, nets


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"there is no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no waveform")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path.name} line {number} has {len(words)} values for {len(names)} names")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numbers: {line.strip()!r}") from None
    return dict(zip(names, columns))


def worst_stress(devices, nets, waveforms):
    """Largest |Vds|, |Vgs| and |Vgd| over the waveforms, each with its device."""
    length = len(next(iter(waveforms.values())))

    def wave(net):
        name = nets[net]
        if name == GROUND:
            return [0.0] * length
        if name not in waveforms:
            raise BenchError(f"the bench wrote no waveform of {name}")
        return waveforms[name]

    worst = {"vds": (0.0, ""), "vgs": (0.0, ""), "vgd": (0.0, "")}
    for name, drain, gate, source in devices:
        d, g, s = wave(drain), wave(gate), wave(source)
        pairs = {"vds": (d, s), "vgs": (g, s), "vgd": (g, d)}
        for kind, (a, b) in pairs.items():
            largest = max(abs(x - y) for x, y in zip(a, b))
            if largest > worst[kind][0]:
                worst[kind] = (largest, name)
    return worst


def stress_figures(folder, sampler_text, stage_text, harness_text):
    devices, nets = sampler_nets(sampler_text, stage_text, harness_text)
    figures = {}
    for file in FILES:
        worst = worst_stress(devices, nets, read_waveforms(Path(folder) / file))
        for kind, (value, device) in worst.items():
            if value > figures.get(kind, (-1.0, ""))[0]:
                figures[kind] = (value, device)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        deck, cells = (Path(folder) / name for name in ("run.sp", "cells.spice"))
        for path in (deck, cells):
            if not path.is_file():
                raise BenchError(f"there is no {path}")
        figures = stress_figures(folder, cells.read_text(), deck.read_text(), deck.read_text())
    except BenchError as error:
        print(f"measure.stress: {error}", file=sys.stderr)
        sys.exit(1)
    for kind, (value, device) in figures.items():
        print(f"worst {kind}: {device}")
        print(f"{kind}_max_v = {value:.4f}")


if __name__ == "__main__":
    main()
