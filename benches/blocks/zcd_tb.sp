zcd block bench
* written by benches/blocks/make_zcd_tb.py; edit that script, not this file
.option method=gear reltol=1e-4

* supplies and monitors
Vsupply vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vmon_dd vdd zcd_vdd 0
Vmon_ss zcd_vss 0 0

* tail bias, as made in ramp_source
Ibias vdd vbn 250n
Xbias vbn vbn 0 0 sg13_lv_nmos w=2u l=1u
Cvbn vbn 0 3p

* phases through kit buffers
Vph_p ph_p_src 0 PULSE(0 {vdd} 490n 100p 100p 29.9n 1u)
Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 100p 100p 379.9n 1u)
Xbuf_ph_p ph_p ph_p_src vdd 0 sg13g2_buf_1
Xbuf_ph_t ph_t ph_t_src vdd 0 sg13g2_buf_1

* code bits, one plan entry per conversion
Voff_a3 off_a3_src 0 PWL(0 0 5950n 0 5951n {vdd} 6950n {vdd} 6951n 0)
Xbuf_off_a3 off_a3 off_a3_src vdd 0 sg13g2_buf_1
Voff_a2 off_a2_src 0 PWL(0 0 5950n 0 5951n {vdd} 6950n {vdd} 6951n 0)
Xbuf_off_a2 off_a2 off_a2_src vdd 0 sg13g2_buf_1
Voff_a1 off_a1_src 0 PWL(0 0 5950n 0 5951n {vdd} 6950n {vdd} 6951n 0)
Xbuf_off_a1 off_a1 off_a1_src vdd 0 sg13g2_buf_1
Voff_a0 off_a0_src 0 PWL(0 0 4950n 0 4951n {vdd} 6950n {vdd} 6951n 0)
Xbuf_off_a0 off_a0 off_a0_src vdd 0 sg13g2_buf_1
Voff_b3 off_b3_src 0 PWL(0 0 2950n 0 2951n {vdd} 4950n {vdd} 4951n 0)
Xbuf_off_b3 off_b3 off_b3_src vdd 0 sg13g2_buf_1
Voff_b2 off_b2_src 0 PWL(0 0 3950n 0 3951n {vdd} 4950n {vdd} 4951n 0)
Xbuf_off_b2 off_b2 off_b2_src vdd 0 sg13g2_buf_1
Voff_b1 off_b1_src 0 PWL(0 0 3950n 0 3951n {vdd} 4950n {vdd} 4951n 0)
Xbuf_off_b1 off_b1 off_b1_src vdd 0 sg13g2_buf_1
Voff_b0 off_b0_src 0 PWL(0 0 1950n 0 1951n {vdd} 2950n {vdd} 2951n 0 3950n 0 3951n {vdd} 4950n {vdd} 4951n 0)
Xbuf_off_b0 off_b0 off_b0_src vdd 0 sg13g2_buf_1
Vhalf_a half_a_src 0 PWL(0 0 7950n 0 7951n {vdd} 8950n {vdd} 8951n 0)
Xbuf_half_a half_a half_a_src vdd 0 sg13g2_buf_1
Vhalf_b half_b_src 0 PWL(0 0 6950n 0 6951n {vdd} 7950n {vdd} 7951n 0)
Xbuf_half_b half_b half_b_src vdd 0 sg13g2_buf_1

* virtual grounds
* Each x node hangs on 450 fF from its drive, so kickback from the pair
* stays on x as it would in the stage. The 100 MOhm sets the DC level against gate leakage at ff_hot.
Vramp ramp 0 PULSE(0 0.38 520n 380n 1n 1p 1u)
Vstart start 0 PWL(0 -0.2 9950n -0.2 9951n -0.05 10950n -0.05 10951n -0.2)
Vrate rate 0 PWL(0 1.2 8950n 1.2 8951n 0.0 9950n 0.0 9951n 0.2 10950n 0.2 10951n 0.96 11950n 0.96 11951n 1.44 12950n 1.44 12951n 1.2)
Vcm cm 0 PWL(0 0.6 12950n 0.6 12951n 0.55 13950n 0.55 13951n 0.65)
Bdrive_p drive_p 0 V = v(cm) + 0.5*(v(start) + v(rate)*v(ramp))
Bdrive_n drive_n 0 V = v(cm) - 0.5*(v(start) + v(rate)*v(ramp))
Cx_p drive_p xp 450f
Cx_n drive_n xn 450f
Rx_p drive_p xp 100Meg
Rx_n drive_n xn 100Meg
Bdiff diff 0 V = v(xp) - v(xn)

* detector and its loads
Xzcd xp xn vbn ph_p ph_t off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0 half_a half_b trip tripb zcd_vdd zcd_vss zcd
Ctrip trip 0 20f
Ctripb tripb 0 20f

.control
set num_threads=1
save v(trip) v(diff) v(half) v(vbn) i(Vmon_dd)
tran 0.1n 15u 0 0.5n

* threshold at the trip of every conversion
let x = vector(15)
let ttrip = vector(15)
let k = 0
while k < 15
  let from = k*1u + 495n
  let to = k*1u + 960n
  meas tran tk when v(trip)=v(half) rise=1 from=$&from to=$&to
  meas tran xk find v(diff) when v(trip)=v(half) rise=1 from=$&from to=$&to
  let ttrip[k] = tk - k*1u
  let x[k] = xk*1e3
  let k = k + 1
end

* delay and centre from the nominal and slow ramps
let rate = 1.2
let delay_ns = (x[1] - x[10])/(rate - 0.2)
let centre_mv = x[1] - rate*delay_ns
let residual_mv = x[1] + rate*1
meas tran tcross when v(diff)=0 rise=1 from=1.52u to=1.9u
let trip_ns = (ttrip[1] + 1u - tcross)*1e9

* trim steps
let step_mv = (x[4] - x[6])/30
let step_b1_mv = x[2] - x[1]
let step_b8_mv = (x[3] - x[1])/8
let step_a1_mv = x[1] - x[5]
let span_pos_mv = x[4] - x[1]
let span_neg_mv = x[6] - x[1]
let half_b_mv = x[7] - x[1]
let half_a_mv = x[8] - x[1]

* delay against rate and common mode
let delay_r08_ns = (x[11] - centre_mv)/(0.8*rate)
let delay_r12_ns = (x[12] - centre_mv)/(1.2*rate)
let delay_cm055_ns = (x[13] - centre_mv)/rate
let delay_cm065_ns = (x[14] - centre_mv)/rate

* forced trip
let forced_ns = ttrip[9]*1e9 - 900
let forced_ok = (forced_ns gt 0) and (forced_ns lt 5)

* supply, tail and bias disturbance
meas tran itail avg i(Vmon_dd) from=1.60u to=1.62u
meas tran qconv integ i(Vmon_dd) from=1u to=2u
meas tran qforced integ i(Vmon_dd) from=9u to=10u
meas tran vbn_rest find v(vbn) at=1.485u
meas tran vbn_max max v(vbn) from=1.485u to=1.68u
meas tran vbn_min min v(vbn) from=1.485u to=1.68u
let tail_ua = itail*1e6
let current_ua = qconv/1u*1e6
let energy_pj = qconv*v(half)[0]*2*1e12
let forced_current_ua = qforced/1u*1e6
let vbn_kick_mv = max(abs(vbn_max - vbn_rest), abs(vbn_min - vbn_rest))*1e3

* report
echo "delay_ns = $&delay_ns"
echo "trip_ns = $&trip_ns"
echo "centre_mv = $&centre_mv"
echo "residual_mv = $&residual_mv"
echo "step_mv = $&step_mv"
echo "step_b1_mv = $&step_b1_mv"
echo "step_b8_mv = $&step_b8_mv"
echo "step_a1_mv = $&step_a1_mv"
echo "span_pos_mv = $&span_pos_mv"
echo "span_neg_mv = $&span_neg_mv"
echo "half_b_mv = $&half_b_mv"
echo "half_a_mv = $&half_a_mv"
echo "delay_r08_ns = $&delay_r08_ns"
echo "delay_r12_ns = $&delay_r12_ns"
echo "delay_cm055_ns = $&delay_cm055_ns"
echo "delay_cm065_ns = $&delay_cm065_ns"
echo "forced_ns = $&forced_ns"
echo "forced_ok = $&forced_ok"
echo "tail_ua = $&tail_ua"
echo "current_ua = $&current_ua"
echo "energy_pj = $&energy_pj"
echo "forced_current_ua = $&forced_current_ua"
echo "vbn_kick_mv = $&vbn_kick_mv"
let k = 0
while k < 15
  let threshold = x[k]
  echo "threshold_$&k = $&threshold"
  let k = k + 1
end
echo "conversions = 15"
.endc
.end
