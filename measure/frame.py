"""Figures of the frame bench: output error, beyond-range samples, trip time and common mode."""

from measure.runlog import BenchError, main, need

GAIN = 4.0
RANGE_IN = 0.125          # V at the input, +/-0.5 V at the output
END_OUT = 0.5
IDLE_MARGIN_UA = 1.0
FAILING_MV = 999.0
SAMPLES = 5


def frame_figures(values):
    samples = []
    for k in range(SAMPLES):
        samples.append({name: need(values, f"{name}_{k}")
                        for name in ("vin", "held", "trip_ns", "cm_mv", "supply_ua")})

    in_range = [s for s in samples if abs(s["vin"]) <= RANGE_IN + 1e-9]
    beyond = [s for s in samples if abs(s["vin"]) > RANGE_IN + 1e-9]
    if not in_range or not beyond:
        raise BenchError("the frame needs samples both inside and beyond the range")

    error_mv = max(abs(s["held"] - GAIN * s["vin"]) * 1000 for s in in_range)
    cm_error_mv = max(abs(s["cm_mv"]) for s in in_range)
    idle_ua = max(s["supply_ua"] for s in in_range)

    # a clipped sample must land past its own end of the range, with the tail off
    beyond_ok = 1
    for s in beyond:
        past_end = s["held"] > END_OUT if s["vin"] > 0 else s["held"] < -END_OUT
        if not past_end or s["supply_ua"] > idle_ua + IDLE_MARGIN_UA:
            beyond_ok = 0
    if not beyond_ok:
        error_mv = FAILING_MV

    top = max(in_range, key=lambda s: s["vin"])
    return {
        "error_mv": error_mv,
        "cm_error_mv": cm_error_mv,
        "trip_ns": top["trip_ns"],
        "idle_ua": idle_ua,
        "beyond_ok": beyond_ok,
    }


if __name__ == "__main__":
    main(frame_figures)
