"""Model bench: block parameters, the model and the extracted stage on one staircase.

Runs in the bench's own run folder. The block decks give model/params.txt, Icarus runs
the model over the staircase, ngspice runs the stage with its core extracted over the
same staircase, and each step's figures are compared on what the SAR keeps.
"""

import resource
import subprocess
import sys
import time
from pathlib import Path

from measure.runlog import BenchError, need, read_values
from model import params as model_params
from model.spice import environment, icarus, run

STEPS = 11
LEVELS = [-0.125 + 0.025 * step for step in range(STEPS)]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(folder, params_path):
    log = icarus(folder, "staircase", ["model/hilt_ramp.sv", "model/staircase_tb.sv"], [f"+params={params_path}"],
                 timeout=600)
    return read_values(log)


def referred(kept, held):
    """What the SAR keeps, referred to the output through the share that a line fitted to
    kept against held gives, as the inl bench does."""
    count = len(held)
    mean_held = sum(held) / count
    mean_kept = sum(kept) / count
    ratio = (sum((h - mean_held) * (k - mean_kept) for h, k in zip(held, kept))
             / sum((h - mean_held) ** 2 for h in held))
    if not 0.8 < ratio <= 1.0:
        raise BenchError(f"the stage's plates keep a share of {ratio:.4g}, outside 0.8 to 1")
    return [value / ratio for value in kept], ratio


def compare(model, stage):
    """Each step's output-referred figures and the worst difference on what the SAR keeps."""
    stage_held = [need(stage, f"stage_held_{step}") for step in range(STEPS)]
    stage_kept = [need(stage, f"stage_kept_{step}") for step in range(STEPS)]
    stage_sar, ratio = referred(stage_kept, stage_held)
    rows = []
    for step in range(STEPS):
        rows.append({
            "vin_mv": 1000 * LEVELS[step],
            "model_sar": need(model, f"model_sar_{step}"),
            "stage_sar": stage_sar[step],
            "model_held": need(model, f"model_held_{step}"),
            "stage_held": stage_held[step],
            "model_cm": need(model, f"model_cm_{step}"),
            "stage_cm": need(stage, f"stage_cm_{step}"),
        })
    error = max(abs(row["model_sar"] - row["stage_sar"]) for row in rows)
    held_error = max(abs(row["model_held"] - row["stage_held"]) for row in rows)
    cm_error = max(abs(row["model_cm"] - row["stage_cm"]) for row in rows)
    return rows, {"error_mv": 1000 * error, "held_error_mv": 1000 * held_error, "cm_error_mv": 1000 * cm_error,
                  "stage_sar_ratio": ratio}


def main():
    start = time.time()
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))

    params, block_cpu = model_params.extract(folder / "blocks", vdd, run)
    params_path = folder / "params.txt"
    model_params.write(params, params_path)
    print(f"block_cpu_s = {block_cpu:.1f}")
    for name in ("gain", "cross_offset", "x_ratio", "threshold", "delay", "stop_p", "stop_n", "share",
                 "held_pedestal", "strongarm_offset"):
        print(f"param {name}: {params[name]:.6g}")

    model_cpu = child_cpu()
    model = run_model(folder, params_path)
    model_cpu = child_cpu() - model_cpu

    stage, _ = run("benches/model/stage.sp", folder / "stage")
    stage_cpu = need(stage, "cpu_s")

    rows, figures = compare(model, stage)
    print("step  vin_mv  model_sar_mv  stage_sar_mv  diff_mv  model_held_mv  stage_held_mv  model_cm_mv  stage_cm_mv")
    for step, row in enumerate(rows):
        print(f"{step:4d}  {row['vin_mv']:6.1f}  {1000 * row['model_sar']:12.3f}  {1000 * row['stage_sar']:12.3f}"
              f"  {1000 * (row['model_sar'] - row['stage_sar']):7.3f}  {1000 * row['model_held']:13.3f}"
              f"  {1000 * row['stage_held']:13.3f}  {1000 * row['model_cm']:11.2f}  {1000 * row['stage_cm']:11.2f}")
    print(f"held_error_mv = {figures['held_error_mv']:.4f}")
    print(f"cm_error_mv = {figures['cm_error_mv']:.3f}")
    print(f"stage_sar_ratio = {figures['stage_sar_ratio']:.5f}")
    print(f"model_cpu_s = {model_cpu:.2f}")
    print(f"stage_cpu_s = {stage_cpu:.1f}")
    print(f"conversions = {int(need(stage, 'stage_conversions'))}")
    print(f"cpu_s = {block_cpu + model_cpu + stage_cpu:.1f}")
    print(f"wall_s = {time.time() - start:.0f}")
    print(f"error_mv = {figures['error_mv']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.SubprocessError, OSError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        sys.exit(1)
