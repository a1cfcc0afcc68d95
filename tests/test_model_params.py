import subprocess
from pathlib import Path

import pytest

from measure.runlog import BenchError, read_values
from model import params as model_params
from model.bench import compare
from model.spice import FAILURES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / f"model_{name}.log").read_text()


def values(name, old=None, new=None):
    text = case(name)
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    return read_values(text)


def all_params():
    detector, gate = model_params.detector(values("zcd_trips"), values("zcd_slow"))
    charge, loads = model_params.sampler(values("sampler"))
    loads.pop("x_common")
    params = dict(detector)
    params.update(model_params.banks(values("zcd_steps")))
    params.update(charge)
    params.update(model_params.ramp(values("ramp"), loads, 1.2))
    params.update(model_params.plates(values("share")))
    params.update(model_params.stops(params, 3.25))
    params.update(model_params.strongarm(values("strongarm")))
    params.update({"vdd": 1.2, "window": model_params.WINDOW, "zcd_offset": 0.0, "scale_p": 1.0, "scale_n": 1.0})
    return params, gate


def test_detector_known_answer():
    # the trips were made from a threshold of -12 mV drifting 4 uV/ns, 12 ns and k = 8
    params, gate = model_params.detector(values("zcd_trips"), values("zcd_slow"))
    assert params["threshold"] == pytest.approx(-12e-3)
    assert params["threshold_drift"] == pytest.approx(4000)
    assert params["delay"] == pytest.approx(12e-9)
    assert params["x_ratio"] == pytest.approx(8.0)
    assert params["force_delay"] == pytest.approx(0.8e-9)
    assert gate == pytest.approx(50e-15)


def test_bank_steps_known_answer():
    params = model_params.banks(values("zcd_steps"))
    assert params["step_a_3"] == pytest.approx(-8e-3)
    assert params["step_b_0"] == pytest.approx(1e-3)
    assert params["step_half_b"] == pytest.approx(0.5e-3)


def test_trips_at_one_time_and_rate_fail():
    same = values("zcd_trips", "trip_ns_1 = 250\nslope_1 = 6.6e6", "trip_ns_1 = 100\nslope_1 = 6.6e6")
    with pytest.raises(BenchError):
        model_params.detector(same, values("zcd_slow"))


@pytest.mark.parametrize("deck", ["zcd.sp", "zcd_slow.sp"])
def test_detector_decks_start_both_latches_as_the_stage_leaves_them(deck):
    # either latch left to the operating point flips with sub-mV changes of x
    text = (ROOT / "benches" / "model" / deck).read_text()
    starts = " ".join(line for line in text.splitlines() if line.lower().startswith(".ic"))
    for node, level in (("trip", "{vdd}"), ("tripb", "0"), ("xdut.armed", "{vdd}"), ("xdut.armed_b", "0")):
        assert f"v({node})={level}" in starts


def test_initial_condition_on_a_missing_node_fails_the_deck():
    assert FAILURES.search("x_share = 0.751319\nWarning : IC on non-existent node - xdut.armed, ignored\n")
    assert not FAILURES.search("x_share = 0.751319\nforce_ns = 0.558\n")


def test_bank_step_outside_its_window_fails():
    with pytest.raises(BenchError):
        model_params.banks(values("zcd_steps", "code_mv_4 = -23.0", "code_mv_4 = outside"))


def test_sampler_known_answer():
    params, loads = model_params.sampler(values("sampler"))
    assert params["gain"] == pytest.approx(4.02)
    assert params["cross_offset"] == pytest.approx(3e-3)
    assert params["cal_offset"] == pytest.approx(4.5e-3)
    assert loads["p"][0] == pytest.approx(360e-15)
    assert loads["x_common"] == pytest.approx([0.597, 0.596])
    assert params["limit"] == pytest.approx(0.93)


def test_missing_range_limit_fails():
    with pytest.raises(BenchError):
        model_params.sampler(values("sampler", "limit_v = 0.93\n", ""))


def test_swapped_sign_of_the_input_is_caught():
    swapped = values("sampler", "cross_1 = -0.4995\ncross_2 = 0.5055", "cross_1 = 0.5055\ncross_2 = -0.4995")
    with pytest.raises(BenchError):
        model_params.sampler(swapped)


def test_doubled_crossing_is_caught():
    doubled = values("sampler", "cross_1 = -0.4995\ncross_2 = 0.5055", "cross_1 = -0.999\ncross_2 = 1.011")
    with pytest.raises(BenchError):
        model_params.sampler(doubled)


def test_ramp_tables_run_by_travel():
    _, loads = model_params.sampler(values("sampler"))
    params = model_params.ramp(values("ramp"), loads, 1.2)
    assert params["current_n_3"] == pytest.approx((1.20 - 0.002 * 3) * 1e-6)
    assert params["current_p_0"] == pytest.approx(1.10e-6)
    stops = model_params.stops(params, 3.25)
    # 3.25 ns lies halfway between the samples at 3.0 and 3.5 ns
    assert stops["stop_p"] == pytest.approx(2.25e-9)
    assert stops["stop_n"] == pytest.approx(2.65e-9)
    # load on the vdd/24 grid, 50 mV: held at the first sample; 150 mV: halfway between 0.1 and 0.2 V
    assert params["load_p_0"] == pytest.approx(360e-15)
    assert params["load_p_2"] == pytest.approx(360.5e-15)
    assert params["load_n_19"] == pytest.approx(362e-15)


def test_freeze_outside_the_stop_table_fails():
    params = model_params.ramp(values("ramp"), model_params.sampler(values("sampler"))[1], 1.2)
    with pytest.raises(BenchError):
        model_params.stops(params, 9.0)


def test_negative_ramp_current_is_caught():
    with pytest.raises(BenchError):
        model_params.ramp(values("ramp", "current_p_5 = 1.1050", "current_p_5 = -1.1050"),
                          model_params.sampler(values("sampler"))[1], 1.2)


def test_plates_known_answer():
    params = model_params.plates(values("share"))
    assert params["share"] == pytest.approx(0.95)
    assert params["held_pedestal"] == pytest.approx(1e-4)
    assert params["kept_held_0"] == pytest.approx(-1.1 + 1e-4)
    assert params["kept_6"] == pytest.approx(0.95 * (1.1 + 1e-4) + 1e-3, abs=1e-6)


def test_doubled_share_is_caught():
    text = case("share").replace("kept_1 = ", "kept_1 = 2*")
    with pytest.raises(BenchError):
        model_params.plates(read_values(text))


@pytest.mark.parametrize("old,new", [
    ("edge_mv_1 = -9.184\n", ""),
    ("edge_mv_1 = -9.184", "edge_mv_1 = -9x.184"),
    ("edge_mv_1 = -9.184", "edge_mv_1 = nan"),
])
def test_missing_or_garbled_detector_figure_fails(old, new):
    with pytest.raises(BenchError):
        model_params.detector(values("zcd_trips", old, new), values("zcd_slow"))


def test_strongarm_without_a_flip_fails():
    with pytest.raises(BenchError):
        model_params.strongarm(values("strongarm", "offset_mv = 0.375", "offset_mv = 1000"))


def stage_and_model(differences):
    stage = {}
    model = {}
    for step in range(11):
        held = -0.5 + 0.1 * step
        stage[f"stage_held_{step}"] = held
        stage[f"stage_kept_{step}"] = 0.95 * held
        stage[f"stage_cm_{step}"] = 0.6
        model[f"model_held_{step}"] = held
        model[f"model_sar_{step}"] = held + differences[step]
        model[f"model_cm_{step}"] = 0.6
    return model, stage


@pytest.mark.parametrize("differences", [
    [0.0] * 4 + [0.8e-3] + [0.0] * 5 + [-1.2e-3],
    [-1.2e-3] + [0.0] * 4 + [0.8e-3] + [0.0] * 5,
])
def test_worst_step_in_either_order(differences):
    model, stage = stage_and_model(differences)
    _, figures = compare(model, stage)
    assert figures["error_mv"] == pytest.approx(1.2)
    assert figures["stage_sar_ratio"] == pytest.approx(0.95)


def test_missing_stage_step_fails():
    model, stage = stage_and_model([0.0] * 11)
    del stage["stage_kept_7"]
    with pytest.raises(BenchError):
        compare(model, stage)


@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "staircase.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "hilt_ramp.sv"),
                    str(ROOT / "model" / "staircase_tb.sv")], check=True)
    return binary


def run_model(binary, path):
    return subprocess.run(["vvp", "-n", str(binary), f"+params={path}"], capture_output=True, text=True)


def test_model_known_staircase(model_binary, tmp_path):
    params, _ = all_params()
    path = tmp_path / "params.txt"
    model_params.write(params, path)
    done = run_model(model_binary, path)
    assert done.returncode == 0, done.stdout
    figures = read_values(done.stdout)
    # the held result moves by the gain on each 25 mV step
    step = figures["model_held_6"] - figures["model_held_5"]
    assert step == pytest.approx(4.02 * 0.025, rel=0.01)
    assert figures["model_sar_5"] == pytest.approx((0.95 * figures["model_held_5"] + 1e-3) / 0.95, abs=1e-6)


@pytest.mark.parametrize("change", ["missing", "unknown", "garbled", "no file"])
def test_model_stops_on_a_bad_parameter_file(model_binary, tmp_path, change):
    params, _ = all_params()
    path = tmp_path / "params.txt"
    model_params.write(params, path)
    text = path.read_text()
    if change == "missing":
        path.write_text("".join(line for line in text.splitlines(True) if not line.startswith("x_ratio ")))
    elif change == "unknown":
        path.write_text(text.replace("x_ratio ", "x_rate "))
    elif change == "garbled":
        path.write_text(text.replace("\nshare ", "\nshare\n"))
    else:
        path = tmp_path / "none.txt"
    done = run_model(model_binary, path)
    assert done.returncode != 0


def model_bench(name, vin, body):
    """A testbench around one model instance, converting vin, with body after its declarations."""
    return f"""
`timescale 1ns / 1ps
module {name}_tb;
  logic convert = 0;
  real held, sar, common_mode;
  logic cmp;
  real first_held;
  hilt_ramp_model model (
      .convert(convert), .vin({vin}), .cal(1'b0), .off_a(4'd0), .off_b(4'd0), .half_a(1'b0), .half_b(1'b0),
      .held(held), .sar(sar), .common_mode(common_mode), .cmp(cmp));
  initial begin
    #10 convert = 1;
    #10 convert = 0;
{body}
    $finish;
  end
endmodule
"""


REBUILD_BENCH = model_bench("rebuild", 0.05, """    first_held = held;
    model.scale_p = 1.1;
    model.rebuild();
    #10 convert = 1;
    #10 convert = 0;
    $display("held_before = %.9f", first_held);
    $display("held_after = %.9f", held);""")


def compile_bench(folder, name, text):
    bench = folder / f"{name}_tb.sv"
    bench.write_text(text)
    binary = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "hilt_ramp.sv"), str(bench)],
                   check=True)
    return binary


def run_with(binary, path, params):
    model_params.write(params, path)
    done = run_model(binary, path)
    assert done.returncode == 0, done.stdout
    return read_values(done.stdout)


def test_rebuild_follows_a_source_scale(tmp_path):
    binary = compile_bench(tmp_path, "rebuild", REBUILD_BENCH)
    params, _ = all_params()
    figures = run_with(binary, tmp_path / "params.txt", params)
    # a faster P source reaches the crossing sooner and overshoots further before the stop
    assert figures["held_after"] != pytest.approx(figures["held_before"], abs=1e-5)


BRIGHT_BENCH = model_bench("bright", 0.3, """    $display("outp = %.9f", common_mode + 0.5 * held);
    $display("held = %.9f", held);""")


@pytest.mark.parametrize("limit", [0.85, 0.93])
def test_bright_pixel_stops_at_the_range_limit(tmp_path, limit):
    binary = compile_bench(tmp_path, "bright", BRIGHT_BENCH)
    figures = {}
    for name, value in (("limited", limit), ("unreached", 1.5)):
        params, _ = all_params()
        params["limit"] = value
        figures[name] = run_with(binary, tmp_path / f"{name}.txt", params)
    # outp runs on past the limit only for the detector's forced trip and the sources' stop
    assert limit < figures["limited"]["outp"] < limit + 0.05
    # with the limit out of reach the ramps run to the end of the window
    assert figures["unreached"]["held"] > figures["limited"]["held"] + 0.1
