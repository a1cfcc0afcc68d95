import subprocess
import sys
from pathlib import Path

import pytest

from measure.frame import frame_figures
from measure.runlog import BenchError, read_values

ROOT = Path(__file__).resolve().parents[1]


def log(samples):
    lines = ["Circuit: frame", "done_us = 5.96"]
    for k, (vin, held, trip, cm, supply) in enumerate(samples):
        lines += [f"vin_{k} = {vin}", f"held_{k} = {held}", f"trip_ns_{k} = {trip}",
                  f"cm_mv_{k} = {cm}", f"supply_ua_{k} = {supply}"]
    return "\n".join(lines) + "\n"


GOOD = [(-0.125, -0.503, 700, -12, 0.8), (0.0, 0.002, 640, 5, 0.8),
        (0.125, 0.506, 760, 20, 0.8), (-0.3, -0.61, 900, -30, 0.9), (0.3, 0.71, 900, 25, 0.9)]


def test_known_answer():
    figures = frame_figures(read_values(log(GOOD)))
    assert figures["error_mv"] == pytest.approx(6.0)
    assert figures["cm_error_mv"] == pytest.approx(20.0)
    assert figures["trip_ns"] == pytest.approx(760)
    assert figures["beyond_ok"] == 1


def test_gain_of_two_fails():
    half = [(v, h / 2, t, c, s) for v, h, t, c, s in GOOD]
    figures = frame_figures(read_values(log(half)))
    assert figures["error_mv"] > 17


def test_swapped_sign_fails():
    swapped = [(v, -h, t, c, s) for v, h, t, c, s in GOOD]
    assert frame_figures(read_values(log(swapped)))["error_mv"] > 17


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    samples = [(-0.125, -0.500, 700, -40, 0.8), (0.0, 0.009, 640, 3, 0.8),
               (0.125, 0.501, 760, 10, 0.8), (-0.3, -0.6, 900, 0, 0.8), (0.3, 0.6, 900, 0, 0.8)]
    figures = frame_figures(read_values(log(samples[::order])))
    assert figures["error_mv"] == pytest.approx(9.0)
    assert figures["cm_error_mv"] == pytest.approx(40.0)


def test_clipped_sample_short_of_the_end_fails():
    short = GOOD[:4] + [(0.3, 0.45, 900, 25, 0.9)]
    figures = frame_figures(read_values(log(short)))
    assert figures["beyond_ok"] == 0 and figures["error_mv"] > 17


def test_tail_still_on_fails():
    burning = GOOD[:3] + [(-0.3, -0.61, 900, -30, 12.8)] + GOOD[4:]
    assert frame_figures(read_values(log(burning)))["error_mv"] > 17


def test_missing_sample_fails():
    with pytest.raises(BenchError):
        frame_figures(read_values(log(GOOD[:4])))


def test_garbled_value_fails():
    with pytest.raises(BenchError):
        read_values(log(GOOD).replace("held_2 = 0.506", "held_2 = nan)"))


def test_script_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.frame"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(GOOD))
    result = subprocess.run([sys.executable, "-m", "measure.frame"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "error_mv = 6" in result.stdout


def test_not_a_number_fails():
    with pytest.raises(BenchError):
        read_values(log(GOOD).replace("held_2 = 0.506", "held_2 = nan"))
