"""Write the zcd block bench, benches/blocks/zcd_tb.sp (conversion plan and control waveforms).

Usage: python3 benches/blocks/make_zcd_tb.py benches/blocks/zcd_tb.sp
"""
import sys

PERIOD = 1e-6
SWITCH = 950e-9  # controls change after ph_c of the previous conversion

# start (V), rate (V/us), cm (V), enabled code bits
PLAN = [
    ("warm-up", -0.2, 1.2, 0.6, []),
    ("code 0", -0.2, 1.2, 0.6, []),
    ("off_b 1", -0.2, 1.2, 0.6, ["off_b0"]),
    ("off_b 8", -0.2, 1.2, 0.6, ["off_b3"]),
    ("off_b 15", -0.2, 1.2, 0.6, ["off_b3", "off_b2", "off_b1", "off_b0"]),
    ("off_a 1", -0.2, 1.2, 0.6, ["off_a0"]),
    ("off_a 15", -0.2, 1.2, 0.6, ["off_a3", "off_a2", "off_a1", "off_a0"]),
    ("half_b", -0.2, 1.2, 0.6, ["half_b"]),
    ("half_a", -0.2, 1.2, 0.6, ["half_a"]),
    ("no crossing", -0.2, 0.0, 0.6, []),
    ("slow ramp", -0.05, 0.2, 0.6, []),
    ("rate 0.8x", -0.2, 0.96, 0.6, []),
    ("rate 1.2x", -0.2, 1.44, 0.6, []),
    ("cm 0.55", -0.2, 1.2, 0.55, []),
    ("cm 0.65", -0.2, 1.2, 0.65, []),
]
BITS = ["off_a3", "off_a2", "off_a1", "off_a0", "off_b3", "off_b2", "off_b1", "off_b0", "half_a", "half_b"]


def pwl(values):
    points = [f"0 {values[0]}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t = (k - 1) * PERIOD + SWITCH
            points.append(f"{t * 1e9:.0f}n {values[k - 1]}")
            points.append(f"{t * 1e9 + 1:.0f}n {values[k]}")
    return "PWL(" + " ".join(points) + ")"


def main(path):
    lines = []
    add = lines.append
    count = len(PLAN)
    add("zcd block bench")
    add("* written by benches/blocks/make_zcd_tb.py; edit that script, not this file")
    add(".option method=gear reltol=1e-4")
    add("")
    add("* supplies and monitors")
    add("Vsupply vdd 0 {vdd}")
    add("Vhalf half 0 {vdd/2}")
    add("Vmon_dd vdd zcd_vdd 0")
    add("Vmon_ss zcd_vss 0 0")
    add("")
    add("* tail bias, as made in ramp_source")
    add("Ibias vdd vbn 250n")
    add("Xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=1u")
    add("Cvbn vbn 0 3p")
    add("")
    add("* phases through kit buffers")
    add("Vph_p ph_p_src 0 PULSE(0 {vdd} 490n 100p 100p 29.9n 1u)")
    add("Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 100p 100p 379.9n 1u)")
    add("Xbuf_ph_p ph_p ph_p_src vdd 0 sg13g2_buf_1")
    add("Xbuf_ph_t ph_t ph_t_src vdd 0 sg13g2_buf_1")
    add("")
    add("* code bits, one plan entry per conversion")
    for bit in BITS:
        values = ["{vdd}" if bit in entry[4] else "0" for entry in PLAN]
        add(f"V{bit} {bit}_src 0 {pwl(values)}")
        add(f"Xbuf_{bit} {bit} {bit}_src vdd 0 sg13g2_buf_1")
    add("")
    add("* virtual grounds")
    add("* Each x node hangs on 450 fF from its drive, so kickback from the pair")
    add("* stays on x as it would in the stage. The 100 MOhm sets the DC level against gate leakage at ff_hot.")
    add("Vramp ramp 0 PULSE(0 0.38 520n 380n 1n 1p 1u)")
    add(f"Vstart start 0 {pwl([entry[1] for entry in PLAN])}")
    add(f"Vrate rate 0 {pwl([entry[2] for entry in PLAN])}")
    add(f"Vcm cm 0 {pwl([entry[3] for entry in PLAN])}")
    add("Bdrive_p drive_p 0 V = v(cm) + 0.5*(v(start) + v(rate)*v(ramp))")
    add("Bdrive_n drive_n 0 V = v(cm) - 0.5*(v(start) + v(rate)*v(ramp))")
    add("Cx_p drive_p xp 450f")
    add("Cx_n drive_n xn 450f")
    add("Rx_p drive_p xp 100Meg")
    add("Rx_n drive_n xn 100Meg")
    add("Bdiff diff 0 V = v(xp) - v(xn)")
    add("")
    add("* detector and its loads")
    add("Xzcd xp xn vbn ph_p ph_t off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0 half_a half_b trip tripb zcd_vdd zcd_vss zcd")
    add("Ctrip trip 0 20f")
    add("Ctripb tripb 0 20f")
    add("")
    add(".control")
    add("set num_threads=1")
    add("save v(trip) v(diff) v(half) v(vbn) i(Vmon_dd)")
    add(f"tran 0.1n {count}u 0 0.5n")
    add("")
    add("* threshold at the trip of every conversion")
    add("let x = vector(" + str(count) + ")")
    add("let ttrip = vector(" + str(count) + ")")
    add("let k = 0")
    add(f"while k < {count}")
    add("  let from = k*1u + 495n")
    add("  let to = k*1u + 960n")
    add("  meas tran tk when v(trip)=v(half) rise=1 from=$&from to=$&to")
    add("  meas tran xk find v(diff) when v(trip)=v(half) rise=1 from=$&from to=$&to")
    add("  let ttrip[k] = tk - k*1u")
    add("  let x[k] = xk*1e3")
    add("  let k = k + 1")
    add("end")
    add("")
    add("* delay and centre from the nominal and slow ramps")
    add("let rate = 1.2")
    add("let delay_ns = (x[1] - x[10])/(rate - 0.2)")
    add("let centre_mv = x[1] - rate*delay_ns")
    add("let residual_mv = x[1] + rate*1")
    add("meas tran tcross when v(diff)=0 rise=1 from=1.52u to=1.9u")
    add("let trip_ns = (ttrip[1] + 1u - tcross)*1e9")
    add("")
    add("* trim steps")
    add("let step_mv = (x[4] - x[6])/30")
    add("let step_b1_mv = x[2] - x[1]")
    add("let step_b8_mv = (x[3] - x[1])/8")
    add("let step_a1_mv = x[1] - x[5]")
    add("let span_pos_mv = x[4] - x[1]")
    add("let span_neg_mv = x[6] - x[1]")
    add("let half_b_mv = x[7] - x[1]")
    add("let half_a_mv = x[8] - x[1]")
    add("")
    add("* delay against rate and common mode")
    add("let delay_r08_ns = (x[11] - centre_mv)/(0.8*rate)")
    add("let delay_r12_ns = (x[12] - centre_mv)/(1.2*rate)")
    add("let delay_cm055_ns = (x[13] - centre_mv)/rate")
    add("let delay_cm065_ns = (x[14] - centre_mv)/rate")
    add("")
    add("* forced trip")
    add("let forced_ns = ttrip[9]*1e9 - 900")
    add("let forced_ok = (forced_ns gt 0) and (forced_ns lt 5)")
    add("")
    add("* supply, tail and bias disturbance")
    add("meas tran itail avg i(Vmon_dd) from=1.60u to=1.62u")
    add("meas tran qconv integ i(Vmon_dd) from=1u to=2u")
    add("meas tran qforced integ i(Vmon_dd) from=9u to=10u")
    add("meas tran vbn_rest find v(vbn) at=1.485u")
    add("meas tran vbn_max max v(vbn) from=1.485u to=1.68u")
    add("meas tran vbn_min min v(vbn) from=1.485u to=1.68u")
    add("let tail_ua = itail*1e6")
    add("let current_ua = qconv/1u*1e6")
    add("let energy_pj = qconv*v(half)[0]*2*1e12")
    add("let forced_current_ua = qforced/1u*1e6")
    add("let vbn_kick_mv = max(abs(vbn_max - vbn_rest), abs(vbn_min - vbn_rest))*1e3")
    add("")
    add("* report")
    names = ["delay_ns", "trip_ns", "centre_mv", "residual_mv", "step_mv", "step_b1_mv", "step_b8_mv", "step_a1_mv",
             "span_pos_mv", "span_neg_mv", "half_b_mv", "half_a_mv", "delay_r08_ns", "delay_r12_ns",
             "delay_cm055_ns", "delay_cm065_ns", "forced_ns", "forced_ok", "tail_ua", "current_ua", "energy_pj",
             "forced_current_ua", "vbn_kick_mv"]
    for name in names:
        add(f'echo "{name} = $&{name}"')
    add("let k = 0")
    add(f"while k < {count}")
    add("  let threshold = x[k]")
    add('  echo "threshold_$&k = $&threshold"')
    add("  let k = k + 1")
    add("end")
    add(f'echo "conversions = {count}"')
    add(".endc")
    add(".end")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1])
