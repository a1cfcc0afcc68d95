import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.runlog import BenchError
from measure.stress import FILES, read_waveforms, sampler_nets, stress_figures

ROOT = Path(__file__).resolve().parents[1]
SAMPLER = ROOT / "spice" / "cds_sampler.spice"
STAGE = ROOT / "spice" / "hilt_ramp.spice"
HARNESS = ROOT / "benches" / "harness" / "stage.inc"

SAMPLER_TEXT = """* two devices
.subckt cds_sampler a top vss
* the pMOS's gate is lifted above vdd
XMlow a ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMhigh ctl top
+ a top sg13_lv_pmos w=1u l=0.13u ng=1
Cload a vss 1f
.ends cds_sampler
"""
STAGE_TEXT = """.subckt hilt_ramp in vdd vss
Xsampler in mid vss cds_sampler
.ends hilt_ramp
"""
HARNESS_TEXT = """Xstage col vdd 0 hilt_ramp
"""
NAMES = ("col", "xstage.mid", "xstage.xsampler.ctl")


def write(folder, file, rows):
    lines = [" time " + " ".join(NAMES)]
    lines += [" ".join(f"{value:.6e}" for value in (k * 1e-9, *row)) for k, row in enumerate(rows)]
    (folder / file).write_text("\n".join(lines) + "\n")


def figures_of(folder, sampler=SAMPLER_TEXT):
    return stress_figures(folder, sampler, STAGE_TEXT, HARNESS_TEXT)


@pytest.fixture
def run(tmp_path):
    # col, mid (the pMOS's source), ctl
    write(tmp_path, FILES[0], [(0.35, 1.2, 1.2), (0.35, 2.1, 0.0), (0.35, 1.2, 1.2)])
    write(tmp_path, FILES[1], [(0.95, 1.2, 1.2), (0.95, 1.9, 0.95), (0.95, 1.2, 1.2)])
    return tmp_path


def test_nets_follow_the_hierarchy():
    devices, nets = sampler_nets(SAMPLER_TEXT, STAGE_TEXT, HARNESS_TEXT)
    assert [device[0] for device in devices] == ["xmlow", "xmhigh"]
    assert nets == {"a": "col", "ctl": "xstage.xsampler.ctl", "vss": "0", "top": "xstage.mid"}


def test_known_answer(run):
    figures = figures_of(run)
    # pMOS: drain ctl, gate top, source col; nMOS: drain col, gate ctl, source ground
    assert figures["vds"] == (pytest.approx(0.95), "xmlow")
    assert figures["vgs"] == (pytest.approx(2.1 - 0.35), "xmhigh")
    assert figures["vgd"] == (pytest.approx(2.1), "xmhigh")


def test_worst_in_both_orders(run):
    low = "XMlow a ctl vss vss sg13_lv_nmos w=1u l=0.13u ng=1\n"
    swapped = SAMPLER_TEXT.replace(low, "").replace("Cload", low + "Cload")
    assert swapped.index("XMhigh") < swapped.index("XMlow")
    assert figures_of(run, swapped) == figures_of(run)

    # the worst from the second file as well as from the first
    write(run, FILES[0], [(0.35, 1.2, 1.2), (0.35, 1.3, 1.2)])
    assert figures_of(run)["vgd"] == (pytest.approx(1.9 - 0.95), "xmhigh")


def test_lost_net_fails(run):
    lines = (run / FILES[1]).read_text().splitlines()
    kept = [" ".join(line.split()[:3]) for line in lines]
    (run / FILES[1]).write_text("\n".join(kept) + "\n")
    with pytest.raises(BenchError, match="xstage.xsampler.ctl"):
        figures_of(run)


@pytest.mark.parametrize("file", FILES)
def test_missing_file_fails(run, file):
    (run / file).unlink()
    with pytest.raises(BenchError, match="no"):
        figures_of(run)


def test_worst_from_the_last_file(run):
    # the pMOS's drain kicked below ground: its gate-drain voltage beats the first file's 2.1 V
    write(run, FILES[-1], [(0.5, 1.2, 1.2), (0.5, 1.2, -1.0)])
    assert figures_of(run)["vgd"] == (pytest.approx(1.2 + 1.0), "xmhigh")


def test_garbled_line_fails(run):
    text = (run / FILES[0]).read_text().replace("2.100000e+00", "x = 1 mV", 1)
    (run / FILES[0]).write_text(text)
    with pytest.raises(BenchError):
        read_waveforms(run / FILES[0])


def test_two_sampler_instances_fail():
    twice = STAGE_TEXT.replace("Xsampler in mid vss cds_sampler",
                               "Xsampler in mid vss cds_sampler\nXother in mid vss cds_sampler")
    with pytest.raises(BenchError, match="2 instances"):
        sampler_nets(SAMPLER_TEXT, twice, HARNESS_TEXT)


def test_bench_saves_every_net_of_the_sampler():
    _, nets = sampler_nets(SAMPLER.read_text(), STAGE.read_text(), HARNESS.read_text())
    deck = (ROOT / "benches" / "stress.sp").read_text()
    lines = re.sub(r"\n\+", " ", deck).splitlines()
    saved = set(next(line for line in lines if line.startswith(".save ")).split()[1:])
    assert set(nets.values()) - {"0"} == saved


def test_command_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "measure.stress"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr


def test_command_reads_the_simulated_netlist(run):
    (run / "cells.spice").write_text(SAMPLER_TEXT)
    (run / "run.sp").write_text("title\n" + STAGE_TEXT + HARNESS_TEXT)
    result = subprocess.run([sys.executable, "-m", "measure.stress"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(run)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vgd_max_v = 2.1" in result.stdout
    assert "worst vgd: xmhigh" in result.stdout

    (run / "cells.spice").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.stress"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(run)}, capture_output=True, text=True)
    assert result.returncode == 1
