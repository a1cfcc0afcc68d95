"""Figures of the frame bench: output error, beyond-range samples, hold timing and common mode."""

from measure.runlog import BenchError, main, need

GAIN = 4.0
RANGE_IN = 0.125          # V at the input, +/-0.5 V at the output
END_OUT = 0.5
IDLE_MARGIN_UA = 1.0
KEPT_MV = 5.0             # SAR plates off their line through the in-range samples
FAILING_MV = 999.0
MIN_SHARE = 0.5           # below it the plates do not follow the held result at all
SAMPLES = 5
NAMES = ("vin", "held", "sar", "trip_ns", "open_ns", "z_ns", "cm_hold_mv", "cm_sar_mv",
         "supply_ua")


def frame_figures(values):
    samples = [{name: need(values, f"{name}_{k}") for name in NAMES} for k in range(SAMPLES)]

    in_range = [s for s in samples if abs(s["vin"]) <= RANGE_IN + 1e-9]
    beyond = [s for s in samples if abs(s["vin"]) > RANGE_IN + 1e-9]
    if not in_range or not beyond:
        raise BenchError("the frame needs samples both inside and beyond the range")

    # The SAR plates at the end of their hold keep a fixed share of the held result (their
    # own parasitics take the rest) plus a small pedestal; both come from the in-range samples.
    mean_held = sum(s["held"] for s in in_range) / len(in_range)
    mean_sar = sum(s["sar"] for s in in_range) / len(in_range)
    spread = sum((s["held"] - mean_held) ** 2 for s in in_range)
    if spread < 1e-4:
        raise BenchError("the in-range samples are too close together to give the SAR's share")
    ratio = sum((s["held"] - mean_held) * (s["sar"] - mean_sar) for s in in_range) / spread
    pedestal = mean_sar - ratio * mean_held
    if ratio < MIN_SHARE:
        raise BenchError(f"the SAR plates keep {ratio:.3f} of the held result")

    # what the SAR receives, referred to the output through its share
    error_mv = max(abs(s["sar"] / ratio - GAIN * s["vin"]) * 1000 for s in in_range)
    held_error_mv = max(abs(s["held"] - GAIN * s["vin"]) * 1000 for s in in_range)
    kept_off_mv = max(abs(s["sar"] - ratio * s["held"] - pedestal) * 1000 for s in samples)
    cm_error_mv = max(max(abs(s["cm_hold_mv"]), abs(s["cm_sar_mv"])) for s in samples)
    idle_ua = max(s["supply_ua"] for s in in_range)
    margin_ns = min(s["z_ns"] - s["open_ns"] for s in samples)

    # every sample must reach the SAR as held; a clipped one also past its own end,
    # with the tail off
    held_ok = int(kept_off_mv <= KEPT_MV)
    beyond_ok = 1
    for s in beyond:
        past_end = s["held"] > END_OUT if s["vin"] > 0 else s["held"] < -END_OUT
        if not past_end or s["supply_ua"] > idle_ua + IDLE_MARGIN_UA:
            beyond_ok = 0
    if not (beyond_ok and held_ok):
        error_mv = FAILING_MV

    top = max(in_range, key=lambda s: s["vin"])
    return {
        "error_mv": error_mv,
        "held_error_mv": held_error_mv,
        "kept_off_mv": kept_off_mv,
        "cm_error_mv": cm_error_mv,
        "trip_ns": top["trip_ns"],
        "switch_margin_ns": margin_ns,
        "sar_ratio": ratio,
        "sar_pedestal_mv": pedestal * 1000,
        "idle_ua": idle_ua,
        "beyond_ok": beyond_ok,
        "held_ok": held_ok,
    }


if __name__ == "__main__":
    main(frame_figures)
