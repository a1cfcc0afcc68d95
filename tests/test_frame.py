import subprocess
import sys
from pathlib import Path

import pytest

from measure.frame import frame_figures
from measure.runlog import BenchError, read_values

ROOT = Path(__file__).resolve().parents[1]
RATIO = 0.925
NAMES = ("vin", "held", "sar", "trip_ns", "open_ns", "z_ns", "cm_hold_mv", "cm_sar_mv",
         "supply_ua")


def sample(vin, held, trip, cm, supply, sar=None, open_ns=None, cm_sar=0.0):
    return {"vin": vin, "held": held, "sar": RATIO * held if sar is None else sar,
            "trip_ns": trip, "open_ns": trip + 4 if open_ns is None else open_ns,
            "z_ns": 905.3, "cm_hold_mv": cm, "cm_sar_mv": cm_sar, "supply_ua": supply}


def log(samples):
    lines = ["Circuit: frame", "done_us = 5.96"]
    for k, s in enumerate(samples):
        lines += [f"{name}_{k} = {s[name]}" for name in NAMES]
    return "\n".join(lines) + "\n"


def good():
    return [sample(-0.125, -0.503, 700, -12, 0.8), sample(0.0, 0.002, 640, 5, 0.8),
            sample(0.125, 0.506, 760, 20, 0.8), sample(-0.3, -0.61, 890.7, -30, 0.9),
            sample(0.3, 0.71, 890.7, 25, 0.9)]


def figures_of(samples):
    return frame_figures(read_values(log(samples)))


def test_known_answer():
    figures = figures_of(good())
    assert figures["error_mv"] == pytest.approx(6.0)
    assert figures["cm_error_mv"] == pytest.approx(30.0)
    assert figures["trip_ns"] == pytest.approx(760)
    assert figures["switch_margin_ns"] == pytest.approx(905.3 - 894.7)
    assert figures["sar_ratio"] == pytest.approx(RATIO)
    assert figures["beyond_ok"] == 1 and figures["held_ok"] == 1


def test_gain_of_two_fails():
    half = good()
    for s in half:
        s["held"] /= 2
        s["sar"] /= 2
    assert figures_of(half)["error_mv"] > 17


def test_swapped_sign_fails():
    swapped = good()
    for s in swapped:
        s["held"] = -s["held"]
        s["sar"] = -s["sar"]
    assert figures_of(swapped)["error_mv"] > 17


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    samples = [sample(-0.125, -0.500, 700, -40, 0.8), sample(0.0, 0.009, 640, 3, 0.8),
               sample(0.125, 0.501, 760, 10, 0.8), sample(-0.3, -0.6, 890.7, 0, 0.8),
               sample(0.3, 0.6, 890.7, 0, 0.8, cm_sar=-55)]
    figures = figures_of(samples[::order])
    assert figures["error_mv"] == pytest.approx(9.0)
    assert figures["cm_error_mv"] == pytest.approx(55.0)


def test_common_mode_of_the_hold_and_of_the_sar_both_count():
    hold = good()
    hold[1]["cm_hold_mv"] = 90
    assert figures_of(hold)["cm_error_mv"] == pytest.approx(90)
    sar = good()
    sar[2]["cm_sar_mv"] = -63
    assert figures_of(sar)["cm_error_mv"] == pytest.approx(63)


def test_clipped_sample_short_of_the_end_fails():
    short = good()
    short[4] = sample(0.3, 0.45, 890.7, 25, 0.9)
    figures = figures_of(short)
    assert figures["beyond_ok"] == 0 and figures["error_mv"] > 17


def test_tail_still_on_fails():
    burning = good()
    burning[3]["supply_ua"] = 12.8
    assert figures_of(burning)["error_mv"] > 17


def test_switch_opening_after_ph_z_fails():
    late = good()
    late[4]["open_ns"] = 906.2
    late[4]["sar"] = 0.29
    figures = figures_of(late)
    assert figures["held_ok"] == 0 and figures["error_mv"] > 17
    assert figures["switch_margin_ns"] == pytest.approx(905.3 - 906.2)


def test_pedestal_is_no_loss():
    shifted = good()
    for s in shifted:
        s["sar"] -= 0.002
    figures = figures_of(shifted)
    assert figures["held_ok"] == 1
    assert figures["sar_pedestal_mv"] == pytest.approx(-2.0)


def test_beyond_range_sample_off_the_line_fails():
    lost = good()
    lost[3]["sar"] = -0.61 * RATIO + 0.0051
    assert figures_of(lost)["held_ok"] == 0
    lost[3]["sar"] = -0.61 * RATIO + 0.0049
    assert figures_of(lost)["held_ok"] == 1


def test_missing_sample_fails():
    with pytest.raises(BenchError):
        figures_of(good()[:4])


def test_missing_sar_reading_fails():
    text = "\n".join(line for line in log(good()).splitlines() if not line.startswith("sar_3"))
    with pytest.raises(BenchError):
        frame_figures(read_values(text))


def test_garbled_value_fails():
    with pytest.raises(BenchError):
        frame_figures(read_values(log(good()).replace("held_2 = 0.506", "held_2 = nan)")))


def test_not_a_number_fails():
    with pytest.raises(BenchError):
        frame_figures(read_values(log(good()).replace("held_2 = 0.506", "held_2 = nan")))


def test_value_with_a_unit_fails():
    with pytest.raises(BenchError):
        frame_figures(read_values(log(good()).replace("held_2 = 0.506", "held_2 = 506 mV")))


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError):
        frame_figures(read_values(log(good()) + "held_2 = 0.506\n"))


def test_script_fails_without_log(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.frame"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log(good()))
    result = subprocess.run([sys.executable, "-m", "measure.frame"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "error_mv = 6" in result.stdout


def test_beyond_range_bend_of_the_plates_fails():
    # measured at ff_hot on the extracted core: 17 mV off the line at -1.32 V
    bent = good()
    bent[3]["held"] = -1.32
    bent[3]["sar"] = -1.32 * RATIO - 0.017
    figures = figures_of(bent)
    assert figures["held_ok"] == 0 and figures["error_mv"] > 17
    assert figures["kept_off_mv"] == pytest.approx(17.0)


def test_late_switch_still_fails_beyond_the_range():
    late = good()
    late[4]["held"] = 0.79
    late[4]["sar"] = 0.29
    assert figures_of(late)["held_ok"] == 0


def test_error_is_read_on_the_plates():
    shifted = good()
    for s in shifted:
        s["sar"] = RATIO * s["held"] - 0.002
    figures = figures_of(shifted)
    assert figures["error_mv"] == pytest.approx(3.0 + 2.0 / RATIO)
    assert figures["held_error_mv"] == pytest.approx(6.0)


def test_plates_that_do_not_follow_fail():
    flat = good()
    for s in flat:
        s["sar"] = 0.1 * s["held"]
    with pytest.raises(BenchError):
        figures_of(flat)


@pytest.mark.parametrize("order", [1, -1])
def test_idle_margin_and_top_trip_in_both_orders(order):
    samples = [sample(-0.125, -0.503, 700, -12, 0.8, open_ns=704),
               sample(0.0, 0.002, 640, 5, 1.3, open_ns=897.1),
               sample(0.125, 0.506, 760, 20, 0.9, open_ns=764),
               sample(-0.3, -0.61, 890.7, -30, 1.0, open_ns=894.1),
               sample(0.3, 0.71, 890.7, 25, 1.0, open_ns=893.9)]
    figures = figures_of(samples[::order])
    assert figures["idle_ua"] == pytest.approx(1.3)
    assert figures["switch_margin_ns"] == pytest.approx(905.3 - 897.1)
    assert figures["trip_ns"] == pytest.approx(760)


def test_measure_repeated_by_a_loop_is_not_a_figure():
    values = read_values("hp = 0.1\nhp = 0.2\nheld_0 = 0.3\n")
    assert values["held_0"] == pytest.approx(0.3)
    assert "hp" not in values
