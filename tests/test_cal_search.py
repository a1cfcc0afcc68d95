"""Icarus run of the offset search against a behavioural comparator."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KNOWN_MISSES = ROOT / "tests" / "logic" / "known_misses.txt"


def test_search_ends_within_half_a_step(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    image = tmp_path / "cal_search_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "cal_search.sv"),
                    str(ROOT / "tests" / "logic" / "cal_search_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)

    summary = re.search(r"^cal_search: (\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert summary, run.stdout
    passed, failed = map(int, summary.groups())
    misses = [line for line in run.stdout.splitlines() if line.startswith("miss:")]
    print(f"{passed} cases within half a step, {failed} misses")
    assert passed > 300 and failed == len(misses)

    # a miss that is not on the list is new
    known = {line.strip() for line in KNOWN_MISSES.read_text().splitlines()
             if line.startswith("miss:")}
    assert not set(misses) - known, set(misses) - known
