Hilt-Ramp model: zcd threshold at the trip for code 0 and for each bank bit, at the stage's rate
.option method=gear reltol=1e-4
.param rate=1.3e6
.include $ROOT/benches/model/zcd.inc

* phases through kit buffers, ph_t ending 15 ns before ph_z as in the stage
Vph_p ph_p_src 0 PULSE(0 {vdd} 490n 100p 100p 29.9n 1u)
Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 100p 100p 369.9n 1u)
Xbuf_ph_p ph_p ph_p_src vdd vss sg13g2_buf_1
Xbuf_ph_t ph_t ph_t_src vdd vss sg13g2_buf_1

* Conversions 0 and 1 at code 0, then one bit a conversion: a0 to a3, b0 to b3,
* half_a, half_b. Each bit is set at 950 ns of the conversion before.
Voff_a0 a0_src 0 PULSE(0 {vdd} 1950n 1n 1n 999n 100u)
Voff_a1 a1_src 0 PULSE(0 {vdd} 2950n 1n 1n 999n 100u)
Voff_a2 a2_src 0 PULSE(0 {vdd} 3950n 1n 1n 999n 100u)
Voff_a3 a3_src 0 PULSE(0 {vdd} 4950n 1n 1n 999n 100u)
Voff_b0 b0_src 0 PULSE(0 {vdd} 5950n 1n 1n 999n 100u)
Voff_b1 b1_src 0 PULSE(0 {vdd} 6950n 1n 1n 999n 100u)
Voff_b2 b2_src 0 PULSE(0 {vdd} 7950n 1n 1n 999n 100u)
Voff_b3 b3_src 0 PULSE(0 {vdd} 8950n 1n 1n 999n 100u)
Vhalf_a ha_src 0 PULSE(0 {vdd} 9950n 1n 1n 999n 100u)
Vhalf_b hb_src 0 PULSE(0 {vdd} 10950n 1n 1n 999n 100u)
Xbuf_a0 off_a0 a0_src vdd vss sg13g2_buf_1
Xbuf_a1 off_a1 a1_src vdd vss sg13g2_buf_1
Xbuf_a2 off_a2 a2_src vdd vss sg13g2_buf_1
Xbuf_a3 off_a3 a3_src vdd vss sg13g2_buf_1
Xbuf_b0 off_b0 b0_src vdd vss sg13g2_buf_1
Xbuf_b1 off_b1 b1_src vdd vss sg13g2_buf_1
Xbuf_b2 off_b2 b2_src vdd vss sg13g2_buf_1
Xbuf_b3 off_b3 b3_src vdd vss sg13g2_buf_1
Xbuf_ha half_a ha_src vdd vss sg13g2_buf_1
Xbuf_hb half_b hb_src vdd vss sg13g2_buf_1

* The drive runs from -200 mV at the rate given, from 520 ns; model/params.py sets it so that
* xp - xn moves at the stage's rate once the pair's gates have taken their share.
Vdrive_p drive_p 0 PULSE(0.5 {0.5+rate*190n} 520n 380n 1n 1p 1u)
Vdrive_n drive_n 0 PULSE(0.7 {0.7-rate*190n} 520n 380n 1n 1p 1u)

* Maximum step 0.5 ns, as the zcd core bench. Its check against 0.25 ns has not been run yet.
.control
set num_threads=1
save v(trip) v(xp) v(xn) v(half)
tran 0.1n 12u 0 0.5n

let diff = v(xp) - v(xn)
let k = 1
while k < 12
  let from = k*1u + 495n
  let to = k*1u + 960n
  meas tran xk find diff when v(trip)=v(half) rise=1 from=$&from to=$&to
  let threshold_mv = 1000*xk
  echo "threshold_$&k = $&threshold_mv"
  let k = k + 1
end

* the rate that reached x below the threshold
meas tran early when diff=-0.04 rise=1 from=1520n to=1900n
meas tran late when diff=-0.02 rise=1 from=1520n to=1900n
let rate_x = 0.02/(late - early)
echo "x_rate = $&rate_x"
echo "conversions = 12"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
