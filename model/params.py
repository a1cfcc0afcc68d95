"""Parameters of the real-number model from block simulations at the run's corner.

Each block deck of benches/model runs alone on the run's header and netlist, and the
functions below turn what it prints into the parameters that model/hilt_ramp.sv reads.
The decks run in an order that lets each one use the figures before it. The detector
gives its gate capacitance to the sampler, the sampler gives the output load to the
ramp sources and x's common mode to the detector's trip deck, and the sources give that
deck and the output switch their ramps.
"""

import math
from pathlib import Path

from measure.runlog import BenchError, need

POINTS = 20
STOP_POINTS = 16
DETECTOR_DRIVE = 450e-15
# ph_t at 1 MS/s: high from 520 ns for 385 ns less the 15 ns kept before ph_z
WINDOW = 370e-9
# held levels of the output switch deck, the first discarded
SHARE_LEVELS = (0.0, -0.6, -0.3, 0.0, 0.3, 0.6, -1.1, 1.1)
IN_RANGE = 0.6
SAMPLER_LEVELS = (-0.125, 0.125, 0.0)
BITS = ("step_a_0", "step_a_1", "step_a_2", "step_a_3",
        "step_b_0", "step_b_1", "step_b_2", "step_b_3", "step_half_a", "step_half_b")


def positive(name, value):
    if not value > 0:
        raise BenchError(f"{name} = {value:g} is not positive")
    return value


def solve3(rows, right):
    """Cramer's rule for three linear equations."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(rows)
    if abs(whole) < 1e-30:
        raise BenchError("the detector's three trips do not separate time, rate and offset")
    result = []
    for column in range(3):
        swapped = [[right[row] if index == column else rows[row][index] for index in range(3)] for row in range(3)]
        result.append(det(swapped) / whole)
    return result


def detector(trips, slow):
    """Threshold on xp - xn at the start of the ramp, its drift with trip time, the delay,
    the x ratio at the trip, the forced trip's delay and the pair's gate capacitance on
    each side.

    Each of the three trips of the zcd deck gives the output difference at the trip as
    edge = k (threshold + drift (t - delay)) + rate delay, which is linear in
    k threshold - k drift delay, k drift and delay."""
    edges = [need(trips, f"edge_mv_{run}") * 1e-3 for run in range(3)]
    times = [need(trips, f"trip_ns_{run}") * 1e-9 for run in range(3)]
    rates = [positive(f"slope_{run}", need(trips, f"slope_{run}")) for run in range(3)]
    ratio = sum(positive(f"x_ratio_{run}", need(trips, f"x_ratio_{run}")) for run in range(2)) / 2
    constant, moving, delay = solve3([[1.0, times[run], rates[run]] for run in range(3)], edges)
    if not 0 < delay < 100e-9:
        raise BenchError(f"the detector's delay of {delay * 1e9:.3g} ns is outside 0 to 100 ns")
    share = need(slow, "x_share")
    if not 0.5 < share <= 1.0:
        raise BenchError(f"x_share = {share:g} is outside 0.5 to 1")

    params = {"threshold": (constant + moving * delay) / ratio, "threshold_drift": moving / ratio,
              "delay": delay, "x_ratio": ratio,
              "force_delay": positive("force_ns", need(slow, "force_ns")) * 1e-9}
    gate = DETECTOR_DRIVE * (1.0 / share - 1.0)
    return params, gate


def banks(steps):
    """Each bit's step on xp - xn, against code 0."""
    base = need(steps, "code_mv_0") * 1e-3
    return {name: need(steps, f"code_mv_{index + 1}") * 1e-3 - base for index, name in enumerate(BITS)}


def sampler(values):
    """C1/C2 and the offset of the charge transfer, the range limit on outp, the output load by
    travel and the x common mode."""
    crossings = [need(values, f"cross_{index + 1}") for index in range(3)]
    count = len(SAMPLER_LEVELS)
    mean_in = sum(SAMPLER_LEVELS) / count
    mean_out = sum(crossings) / count
    spread = sum((level - mean_in) ** 2 for level in SAMPLER_LEVELS)
    gain = sum((level - mean_in) * (out - mean_out) for level, out in zip(SAMPLER_LEVELS, crossings)) / spread
    if not 3.0 < gain < 5.0:
        raise BenchError(f"the sampler's gain of {gain:.4g} is outside 3 to 5")

    loads = {}
    for side in ("p", "n"):
        loads[side] = [positive(f"load_{side}_{index}", need(values, f"load_{side}_{index}")) * 1e-15
                       for index in range(9)]
    params = {"gain": gain, "cross_offset": mean_out - gain * mean_in, "cal_offset": need(values, "cross_4"),
              "limit": positive("limit_v", need(values, "limit_v"))}
    # x common mode once the plates are joined, at the low and the high end of the range
    loads["x_common"] = [need(values, f"x_common_{index + 1}") for index in range(2)]
    return params, loads


def on_grid(levels, samples, vdd):
    """Samples taken at the given travels, on the model's vdd/24 grid, held flat past the ends."""
    grid = []
    for index in range(POINTS):
        travel = vdd * (index + 1) / 24
        if travel <= levels[0]:
            grid.append(samples[0])
        elif travel >= levels[-1]:
            grid.append(samples[-1])
        else:
            upper = next(k for k, level in enumerate(levels) if level >= travel)
            fraction = (travel - levels[upper - 1]) / (levels[upper] - levels[upper - 1])
            grid.append(samples[upper - 1] + fraction * (samples[upper] - samples[upper - 1]))
    return grid


def ramp(values, loads, vdd):
    """Each source's current by travel from its rail, its stop after the trip and its start."""
    params = {}
    load_travels = [0.1 * (index + 1) for index in range(9)]
    for side in ("p", "n"):
        currents = [positive(f"current_{side}_{index}", need(values, f"current_{side}_{index}")) * 1e-6
                    for index in range(POINTS)]
        for index, current in enumerate(currents):
            params[f"current_{side}_{index}"] = current
        for index, load in enumerate(on_grid(load_travels, loads[side], vdd)):
            params[f"load_{side}_{index}"] = load
        params[f"stop_{side}_table"] = [need(values, f"stop_{side}_ns_{index}") for index in range(STOP_POINTS)]
    params["start_p"] = need(values, "start_p")
    params["start_n"] = need(values, "start_n")
    if abs(params["start_p"]) > 0.05 or abs(params["start_n"] - vdd) > 0.05:
        raise BenchError("an output starts more than 50 mV from its precharge rail")
    return params


def stops(params, freeze_ns):
    """Each source's stop, as the time at its current before the trip that gives what the
    output moves from the trip until the joining switch opens and fixes the held result."""
    if not 0.5 <= freeze_ns <= 0.5 * STOP_POINTS:
        raise BenchError(f"freeze_ns = {freeze_ns:g} is outside the sources deck's 0.5 to {0.5 * STOP_POINTS:g} ns")
    result = {}
    for side in ("p", "n"):
        table = params.pop(f"stop_{side}_table")
        position = freeze_ns / 0.5 - 1
        low = min(int(position), STOP_POINTS - 2)
        fraction = position - low
        stop = table[low] + fraction * (table[low + 1] - table[low])
        if not 0 <= stop <= freeze_ns * 1.5:
            raise BenchError(f"the {side} source's stop of {stop:g} ns does not fit a freeze after {freeze_ns:g} ns")
        result[f"stop_{side}"] = stop * 1e-9
    return result


def mid_slopes(params):
    """Each output's slope at mid-swing."""
    middle = POINTS // 2
    return [params[f"current_{side}_{middle}"] / params[f"load_{side}_{middle}"] for side in ("p", "n")]


def mid_slope(params):
    """Mean output slope at mid-swing, for the output switch deck's ramps."""
    return sum(mid_slopes(params)) / 2


def plates(values):
    """What the plates keep against the held result: the table, the share and the pedestal."""
    pairs = []
    for index, level in enumerate(SHARE_LEVELS):
        if index == 0:
            continue
        pairs.append((level, need(values, f"held_{index}"), need(values, f"kept_{index}")))
    inside = [(level, held, kept) for level, held, kept in pairs if abs(level) <= IN_RANGE]
    count = len(inside)
    mean_held = sum(held for _, held, _ in inside) / count
    mean_kept = sum(kept for _, _, kept in inside) / count
    spread = sum((held - mean_held) ** 2 for _, held, _ in inside)
    share = sum((held - mean_held) * (kept - mean_kept) for _, held, kept in inside) / spread
    if not 0.8 < share <= 1.0:
        raise BenchError(f"the plates' share of {share:.4g} is outside 0.8 to 1")
    pedestal = sum(held - level for level, held, _ in inside) / count

    params = {"share": share, "held_pedestal": pedestal}
    for index, (_, held, kept) in enumerate(sorted(pairs, key=lambda pair: pair[1])):
        params[f"kept_held_{index}"] = held
        params[f"kept_{index}"] = kept
    return params


def strongarm(values):
    offset = need(values, "offset_mv")
    if abs(offset) >= 100:
        raise BenchError(f"the StrongARM never flipped on its staircase (offset_mv = {offset:g})")
    return {"strongarm_offset": offset * 1e-3}


def write(params, path):
    lines = [f"{name} {value:.12g}" for name, value in params.items()]
    for name, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    Path(path).write_text("\n".join(lines) + "\n")


def extract(folder, vdd, run):
    """Runs the block decks in folder with run(deck, subfolder, params) and returns the
    model's parameters and the CPU seconds the decks took."""
    folder = Path(folder)
    cpu = 0.0

    def simulate(deck, settings=None):
        nonlocal cpu
        values, _ = run(f"benches/{deck}", folder / Path(deck).stem, settings)
        cpu += need(values, "cpu_s")
        return values

    slow = simulate("model/zcd_slow.sp")
    gate = DETECTOR_DRIVE * (1.0 / need(slow, "x_share") - 1.0)
    charge, loads = sampler(simulate("model/charge.sp", {"gate": gate}))
    x_common = loads.pop("x_common")
    mean_load = sum(loads["p"] + loads["n"]) / (2 * len(loads["p"]))
    params = ramp(simulate("model/sources.sp", {"load": mean_load}), loads, vdd)

    # the detector on the sampler's x network, driven as the sources drive the outputs
    rate_p, rate_n = mid_slopes(params)
    trips = simulate("model/zcd.sp", {"rate_p": rate_p, "rate_n": rate_n, "start_p": params["start_p"],
                                      "start_n": params["start_n"], "xcm_low": x_common[0],
                                      "xcm_high": x_common[1]})
    detected, _ = detector(trips, slow)
    params.update(detected)
    middle = detected["threshold"] + detected["threshold_drift"] * WINDOW / 2
    steps = simulate("model/zcd_steps.sp", {"xcm": (need(trips, "x_common_0") + need(trips, "x_common_1")) / 2,
                                            "centre": middle})
    params.update(banks(steps))
    params.update(charge)

    held = simulate("model/share.sp", {"slope": mid_slope(params)})
    params.update(plates(held))
    params.update(stops(params, need(held, "freeze_ns")))
    params.update(strongarm(simulate("model/strongarm.sp")))

    params.update({"vdd": vdd, "window": WINDOW, "zcd_offset": 0.0, "scale_p": 1.0, "scale_n": 1.0})
    return params, cpu
