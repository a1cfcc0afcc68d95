"""Running the model's own ngspice decks inside a signoff run folder."""

import os
import re
import subprocess
from pathlib import Path

from measure.runlog import BenchError, read_values

ROOT = Path(__file__).resolve().parents[1]

# words that ngspice prints for a run that cannot be trusted
FAILURES = re.compile(r"(?im)^.*(error|timestep too small|singular matrix|no convergence|"
                      r"simulation interrupted|measure .* failed|meas.*out of interval|"
                      r"ic on non-existent node).*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def spiceinit(header):
    """The osdi models next to the kit's model libraries, which the header names."""
    text = Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", text, re.M)
    if not match:
        raise BenchError(f"{header} names no cornerMOSlv.lib")
    osdi = Path(match.group(1)) / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(lines) + "\n"


def run(deck, folder, params=None, timeout=3600):
    """Runs one deck of benches/model (or the stage deck) and returns its figures and log.

    The deck's title line stays first and the run's header and netlist follow it.
    """
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(header))

    # The caller's parameters go after the deck's own defaults, since the last .param wins.
    source = (ROOT / deck).read_text().splitlines()
    settings = [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    end = next((index for index, line in enumerate(source) if line.strip().lower() in (".control", ".end")),
               len(source))
    lines = [source[0], f".include {header}", f".include {netlist}"] + source[1:end] + settings + source[end:]
    path = folder / (Path(deck).stem + ".sp")
    path.write_text("\n".join(lines) + "\n")

    env = dict(os.environ, ROOT=str(ROOT))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, timeout=timeout,
                              capture_output=True, text=True)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / (path.stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode}")
    failure = FAILURES.search(log)
    if failure:
        raise BenchError(f"{deck}: {failure.group(0).strip()}")
    return read_values(log), log


def icarus(folder, name, sources, plusargs=(), timeout=1200):
    """Compiles project sources with Icarus, runs them in folder and returns the log."""
    binary = folder / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / path) for path in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise BenchError(f"{name} failed:\n{log.strip()}")
    return log
