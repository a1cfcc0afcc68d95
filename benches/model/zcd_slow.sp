Hilt-Ramp model: zcd gate load on x and the trip forced by the fall of ph_t
.option method=gear reltol=1e-4
.param rate=1.17e6 tmax=0.5n
.csparam tmax={tmax}
.include $ROOT/benches/model/zcd.inc

Vph_p ph_p_src 0 PULSE(0 {vdd} 490n 0.1n 0.1n 29.9n 1u)
Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 0.1n 0.1n 369.9n 1u)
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

* first conversion: -200 to -70 mV at the stage's rate; the second stays at -200 mV, so
* only the fall of ph_t trips it
Vdrive_p drive_p 0 PWL(0 0.5 520n 0.5 890n {0.5+rate*185n} 891n 0.5)
Vdrive_n drive_n 0 PWL(0 0.7 520n 0.7 890n {0.7-rate*185n} 891n 0.7)

* Both latches start as the previous ph_t leaves them, tripped and armed, since the
* operating point can leave them either way. Disarmed, x_share read 0.7468 against 0.7513.
.ic v(trip)={vdd} v(tripb)=0 v(xdut.armed)={vdd} v(xdut.armed_b)=0

* Maximum step 0.5 ns: against 0.25 ns x_share and force_ns did not move in their printed
* digits (tt).
.control
set num_threads=1
save v(trip) v(xp) v(xn) v(half) v(ph_t) v(drive_p) v(drive_n)
tran 0.1n 1900n 0 $&tmax
let diff = v(xp) - v(xn)

* x against its drive below the threshold in the first conversion, for the pair's own capacitance
let drive = v(drive_p) - v(drive_n)
meas tran early when diff=-0.04 rise=1 from=520n to=890n
meas tran late when diff=-0.02 rise=1 from=520n to=890n
meas tran drive_early find drive at=$&early
meas tran drive_late find drive at=$&late
let share = 0.02/(drive_late - drive_early)
echo "x_share = $&share"
meas tran fall_at when v(ph_t)=v(half) fall=1 from=1880n
meas tran forced_at when v(trip)=v(half) rise=1 from=1880n
let force_ns = 1e9*(forced_at - fall_at)
echo "force_ns = $&force_ns"
echo "conversions = 2"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
