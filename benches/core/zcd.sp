zcd block: trim step of one LSB of each bank, from the threshold at the trip

.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* tail bias, as made in ramp_source
Ibias vdd vbn 250n
Xbias vbn vbn vss vss sg13_lv_nmos w=2u l=1u
Cvbn vbn 0 3p

* phases through kit buffers
Vph_p ph_p_src 0 PULSE(0 {vdd} 490n 100p 100p 29.9n 1u)
Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 100p 100p 379.9n 1u)
Xbuf_ph_p ph_p ph_p_src vdd vss sg13g2_buf_1
Xbuf_ph_t ph_t ph_t_src vdd vss sg13g2_buf_1

* codes: warm-up and code 0, then bank a code 1, then bank b code 1
* Each code changes at 950 ns, after the trip of the conversion before.
Voff_a0 off_a0_src 0 PWL(0 0 1950n 0 1951n {vdd} 2950n {vdd} 2951n 0)
Voff_b0 off_b0_src 0 PWL(0 0 2950n 0 2951n {vdd})
Xbuf_off_a0 off_a0 off_a0_src vdd vss sg13g2_buf_1
Xbuf_off_b0 off_b0 off_b0_src vdd vss sg13g2_buf_1

* virtual grounds: -200 mV to +256 mV at 1.2 V/us from 520 ns, about 0.6 V
* Each x node hangs on 450 fF from its drive, so kickback from the pair stays on
* x as it would in the stage. The 100 MOhm sets the level against gate leakage.
Vdrive_p drive_p 0 PULSE(0.5 0.728 520n 380n 1n 1p 1u)
Vdrive_n drive_n 0 PULSE(0.7 0.472 520n 380n 1n 1p 1u)
Cx_p drive_p xp 450f
Cx_n drive_n xn 450f
Rx_p drive_p xp 100Meg
Rx_n drive_n xn 100Meg

Xdut xp xn vbn ph_p ph_t vss vss vss off_a0 vss vss vss off_b0 vss vss trip tripb vdd vss zcd
Ctrip trip 0 20f
Ctripb tripb 0 20f

.control
set num_threads=1
save v(trip) v(xp) v(xn) v(half)
* At 1 ns the run stopped on a time step too small at ff, -20 C, 1.32 V (crossed corners)
tran 0.1n 4u 0 0.5n

* threshold at the trip of each conversion
let diff = v(xp) - v(xn)
let x = vector(4)
let k = 0
while k < 4
  let from = k*1u + 495n
  let to = k*1u + 960n
  meas tran xk find diff when v(trip)=v(half) rise=1 from=$&from to=$&to
  let x[k] = xk*1e3
  let k = k + 1
end

let step_a_mv = x[1] - x[2]
let step_b_mv = x[3] - x[1]
let threshold_mv = x[1]
echo "threshold_mv = $&threshold_mv"
echo "step_a_mv = $&step_a_mv"
echo "step_b_mv = $&step_b_mv"
echo "conversions = 4"
shell sh $ROOT/benches/harness/cputime.sh
.endc

.end
