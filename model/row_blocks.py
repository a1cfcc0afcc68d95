"""Row bench: the block parameters that mismatch moves in a column, for model/row.py."""

import os
import subprocess
import sys
import time
from pathlib import Path

from measure.runlog import BenchError, need
from model import params as model_params
from model.logic import comparator_noise
from model.spice import environment, run

MIDDLE = model_params.POINTS // 2


class Counted:
    """model.spice.run, counting the conversions and CPU seconds of every deck."""

    def __init__(self):
        self.conversions = 0
        self.cpu = 0.0

    def __call__(self, deck, folder, params=None):
        values, log = run(deck, folder, params)
        self.conversions += int(need(values, "conversions"))
        self.cpu += need(values, "cpu_s")
        return values, log


def column_terms(folder, vdd, counted):
    """Gain, static threshold and both mid-swing currents from the three decks that
    carry them, each deck fed by the ones before as in the full extraction."""

    def simulate(deck, settings=None):
        values, _ = counted(f"benches/model/{deck}", folder / Path(deck).stem, settings)
        return values

    slow = simulate("zcd_slow.sp")
    gate = model_params.DETECTOR_DRIVE * (1.0 / need(slow, "x_share") - 1.0)
    charge, loads = model_params.sampler(simulate("charge.sp", {"gate": gate}))
    mean_load = sum(loads["p"] + loads["n"]) / (2 * len(loads["p"]))
    ramp = model_params.ramp(simulate("sources.sp", {"load": mean_load}), loads, vdd)

    return {"gain": charge["gain"], "threshold": need(slow, "static_mv") * 1e-3,
            "current_p": ramp[f"current_p_{MIDDLE}"], "current_n": ramp[f"current_n_{MIDDLE}"]}


def printed(log, name):
    """A figure that a deck prints more than once, provided every line gives the same
    number to the seven digits of ngspice's print; the last line is kept."""
    numbers = [float(value) for key, value in
               (line.split("=", 1) for line in log.splitlines() if "=" in line) if key.strip() == name]
    if not numbers:
        raise BenchError(f"the deck printed no {name}")
    if max(numbers) - min(numbers) > 1e-6 * max(abs(number) for number in numbers):
        raise BenchError(f"{name} is printed as {min(numbers):g} and {max(numbers):g}")
    return numbers[-1]


def nominal(folder, vdd, kelvin, counted):
    """Every parameter of the model, with the StrongARM's decision noise."""
    # The gate deck prints gate_ff twice (print and echo), which read_values refuses.
    _, log = counted("benches/model/strongarm_gate.sp", folder / "blocks" / "strongarm_gate")
    noise = comparator_noise(printed(log, "gate_ff") * 1e-15, kelvin)
    params, _ = model_params.extract(folder / "blocks", vdd, counted)
    model_params.write(params, folder / "params.txt")

    terms = {"gain": params["gain"], "threshold": params["threshold"],
             "current_p": params[f"current_p_{MIDDLE}"], "current_n": params[f"current_n_{MIDDLE}"]}
    print(f"strongarm_noise_mv = {1000 * noise:.5f}")
    print(f"strongarm_offset_mv = {1000 * params['strongarm_offset']:.5f}")
    return terms


def main():
    start = time.time()
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    kelvin = float(environment("SIGNOFF_TEMP")) + 273.15

    # the nominal run has no seed
    counted = Counted()
    if os.environ.get("SIGNOFF_SEED"):
        terms = column_terms(folder / "blocks", vdd, counted)
    else:
        terms = nominal(folder, vdd, kelvin, counted)

    print(f"gain = {terms['gain']:.7f}")
    print(f"threshold_mv = {1000 * terms['threshold']:.5f}")
    print(f"current_p_ua = {1e6 * terms['current_p']:.6f}")
    print(f"current_n_ua = {1e6 * terms['current_n']:.6f}")
    print(f"conversions = {counted.conversions}")
    print(f"cpu_s = {counted.cpu:.1f}")
    print(f"wall_s = {time.time() - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"model.row_blocks: {error}", file=sys.stderr)
        sys.exit(1)
