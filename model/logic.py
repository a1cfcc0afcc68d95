"""Logic bench: the Icarus reset test of cal_search, and its offset search around the
stage's real-number model with parameters from this run's block decks, once without and
once with the StrongARM's noise."""

import math
import subprocess
import sys
import time
from pathlib import Path

from measure.runlog import BenchError, need, read_values
from model import params as model_params
from model.spice import environment, icarus, run

BOLTZMANN = 1.380649e-23


def comparator_noise(gate_farads, kelvin):
    """rms of sarp - sarn that the StrongARM samples with its gates: kT/C on each gate."""
    if not gate_farads > 0:
        raise BenchError(f"the StrongARM's gate capacitance of {gate_farads:g} F is not positive")
    return math.sqrt(2 * BOLTZMANN * kelvin / gate_farads)


def main():
    start = time.time()
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15

    # reset test
    reset = read_values(icarus(folder, "reset", ["rtl/cal_search.sv", "tests/logic/reset_tb.sv"]))
    unknown = int(need(reset, "unknown_outputs"))

    # block decks
    params, block_cpu = model_params.extract(folder / "blocks", vdd, run)
    gate, _ = run("benches/model/strongarm_gate.sp", folder / "blocks" / "strongarm_gate")
    block_cpu += need(gate, "cpu_s")
    noise = comparator_noise(need(gate, "gate_ff") * 1e-15, kelvin)
    params_path = folder / "params.txt"
    model_params.write(params, params_path)

    # offset search around the model, without and with the comparator's noise
    sources = ["rtl/cal_search.sv", "model/hilt_ramp.sv", "model/search_tb.sv"]
    quiet = read_values(icarus(folder, "search_quiet", sources, [f"+params={params_path}", "+noise=0"]))
    log = icarus(folder, "search", sources, [f"+params={params_path}", f"+noise={noise:.9g}"])
    search = read_values(log)
    for line in log.splitlines():
        if line.startswith("miss:"):
            print(line)

    print(f"unknown_outputs = {unknown}")
    print(f"step_a_mv = {1000 * params['step_a_0']:.4f}")
    print(f"step_b_mv = {1000 * params['step_b_0']:.4f}")
    print(f"strongarm_offset_mv = {1000 * params['strongarm_offset']:.4f}")
    print(f"strongarm_noise_mv = {1000 * noise:.4f}")
    for name in ("cases", "worst_cycles", "worst_error_lsb", "worst_trimmed_mv"):
        print(f"{name} = {need(search, name):g}")
    print(f"quiet_failures = {int(need(quiet, 'failures'))}")
    print(f"cpu_s = {block_cpu:.1f}")
    print(f"wall_s = {time.time() - start:.0f}")
    print(f"failures = {int(need(search, 'failures'))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"model.logic: {error}", file=sys.stderr)
        sys.exit(1)
