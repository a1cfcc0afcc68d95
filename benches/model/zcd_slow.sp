Hilt-Ramp model: zcd gate load, threshold at code 0 on a slow ramp, and the trip forced by ph_t
.option method=gear reltol=1e-4
.param rate=1.17e6 slow=0.05e6
.include $ROOT/benches/model/zcd.inc

Vph_p ph_p_src 0 PWL(0 0 490n 0 490.1n {vdd} 520n {vdd} 520.1n 0 1490n 0 1490.1n {vdd} 1520n {vdd} 1520.1n 0
+ 3990n 0 3990.1n {vdd} 4020n {vdd} 4020.1n 0)
Vph_t ph_t_src 0 PWL(0 0 520n 0 520.1n {vdd} 890n {vdd} 890.1n 0 1520n 0 1520.1n {vdd} 3500n {vdd} 3500.1n 0
+ 4020n 0 4020.1n {vdd} 4390n {vdd} 4390.1n 0)
Xbuf_ph_p ph_p ph_p_src vdd vss sg13g2_buf_1
Xbuf_ph_t ph_t ph_t_src vdd vss sg13g2_buf_1
Xtie off_a0 off_a1 off_a2 off_a3 off_b0 off_b1 off_b2 off_b3 half_a half_b vss codes
.subckt codes a0 a1 a2 a3 b0 b1 b2 b3 ha hb vss
Ra0 a0 vss 1
Ra1 a1 vss 1
Ra2 a2 vss 1
Ra3 a3 vss 1
Rb0 b0 vss 1
Rb1 b1 vss 1
Rb2 b2 vss 1
Rb3 b3 vss 1
Rha ha vss 1
Rhb hb vss 1
.ends codes

* second conversion: -200 to -70 mV at the stage's rate, then slowly through +20 mV; the
* third stays at -200 mV, so only the fall of ph_t trips it
.param fast_end={1520n + 0.13/rate}
.param slow_end={fast_end + 0.09/slow}
Vdrive_p drive_p 0 PWL(0 0.5 520n 0.5 890n {0.5+rate*185n} 891n 0.5 1520n 0.5
+ {fast_end} 0.565 {slow_end} 0.61 3600n 0.61 3700n 0.5)
Vdrive_n drive_n 0 PWL(0 0.7 520n 0.7 890n {0.7-rate*185n} 891n 0.7 1520n 0.7
+ {fast_end} 0.635 {slow_end} 0.59 3600n 0.59 3700n 0.7)

* Maximum step 0.5 ns, as the zcd core bench. Its check against 0.25 ns has not been run yet.
.control
set num_threads=1
save v(trip) v(xp) v(xn) v(half) v(ph_t) v(drive_p) v(drive_n)
tran 0.1n 4500n 0 0.5n
let diff = v(xp) - v(xn)

* x against its drive below the threshold in the first conversion, for the pair's own capacitance
let drive = v(drive_p) - v(drive_n)
meas tran early when diff=-0.04 rise=1 from=520n to=890n
meas tran late when diff=-0.02 rise=1 from=520n to=890n
meas tran drive_early find drive at=$&early
meas tran drive_late find drive at=$&late
let share = 0.02/(drive_late - drive_early)
echo "x_share = $&share"
meas tran x0 find diff when v(trip)=v(half) rise=1 from=1530n to=3490n
let static_mv = 1000*x0
echo "static_mv = $&static_mv"
meas tran fall_at when v(ph_t)=v(half) fall=1 from=4300n
meas tran forced_at when v(trip)=v(half) rise=1 from=4300n
let force_ns = 1e9*(forced_at - fall_at)
echo "force_ns = $&force_ns"
echo "conversions = 3"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
