Hilt-Ramp ramp_source memory through the bias lines: held gates and references after one conversion at each end of the range
.option method=gear reltol=1e-4

* Four conversions that stop mid-range, then the conversion under test, then one more that
* stops mid-range. The conversion under test stops at +0.5 V or -0.5 V differential, or is
* clipped: tripped by the fall of ph_t (outputs near the rails, about +1.1 V) or tripped as it
* starts (outputs near their precharge, about -1.2 V). Each case is a run of its own with the
* same history, and every figure is read against the case that stops mid-range. The phases are
* the stage's: ph_p 490 to 520 ns, ph_t 520 to 890 ns, ph_z moves the outputs to vcm from
* 905 ns. The trip stands in for the detector's: it rises when outp - outn passes the
* conversion's level while ph_t is high, is high while ph_t and ph_p are both low (the forced
* trip at the fall of ph_t and the latch until the next ph_p) and low during ph_p. Its decision is
* a smooth step 2 mV wide, so that the time step does not set the trip time. With no delay of its
* own, it reads the next result of an ideal detector; the stage's detector, some 11 ns late,
* adds the overshoot's change with the slope.
*
* Not a row of either configuration: name it as a bench in a copy of
* signoff/hilt_ramp_core.toml (the drawn block, extracted) or run that with --schematic. Each
* case prints one line, in mV against the mid-range case.

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 250n

* phases through kit buffers; ph_p also high for the first 2 ns, the stage's operating-point start
Vph_p ph_p_src p_power_up PULSE(0 {vdd} 490n 100p 100p 30n 1000n)
Vp_power_up p_power_up 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 100p 100p 370n 1000n)
Vph_z ph_z_src 0 PULSE({vdd} 0 475n 100p 100p 430n 1000n)
Vph_zb ph_zb_src 0 PULSE(0 {vdd} 475n 100p 100p 430n 1000n)
* the level outp - outn must pass: 0 V, and the case's level in the conversion under test
Vcase stop_at 0 DC 0
Vwindow window 0 PWL(0 0 4u 0 4.001u 1 4.999u 1 5u 0)
Btrip trip_src 0 V = {vdd} * (v(ph_p_src) > 0.6 ? 0 : (v(ph_t_src) < 0.6 ? 1 : 0.5 + 0.5 * tanh((v(outp) - v(outn) - v(stop_at) * v(window)) / 1m)))
Xbuf_p ph_p ph_p_src vdrv 0 sg13g2_buf_1
Xbuf_t ph_t ph_t_src vdrv 0 sg13g2_buf_1
Xbuf_z ph_z ph_z_src vdrv 0 sg13g2_buf_1
Xbuf_zb ph_zb ph_zb_src vdrv 0 sg13g2_buf_1
Xbuf_trip trip trip_src vdrv 0 sg13g2_buf_1

* block under test
Xdut ibias outp outn ph_p ph_t trip vbn vdd 0 ramp_source

* zcd tail on vbn, on from ph_p until the trip
Xtail_on tail_on trip vdrv 0 sg13g2_inv_1
XMtail tail vbn 0 0 sg13_lv_nmos w=96u l=1u ng=48
XMtail_switch tail tail_on tail_supply 0 sg13_lv_nmos w=4u l=0.13u
Vtail tail_supply 0 0.3

* output loads, 330 fF each, held at vcm during ph_z
XCload_p outp vcm cap_cmim w=14.8u l=14.8u
XCload_n outn vcm cap_cmim w=14.8u l=14.8u
XMz_pn outp ph_z vcm 0 sg13_lv_nmos w=1u l=0.13u
XMz_pp outp ph_zb vcm vdrv sg13_lv_pmos w=1u l=0.13u
XMz_nn outn ph_z vcm 0 sg13_lv_nmos w=1u l=0.13u
XMz_np outn ph_zb vcm vdrv sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save outp outn ibias xdut.vgn xdut.vgp xdut.hold_n xdut.hold_p xdut.vcasp
* mid-range reference, +0.5 V, -0.5 V, clipped high (tripped by the fall of ph_t), clipped low
set first = 1
foreach stop 0 0.5 -0.5 2 -2
  alter vcase dc = $stop
  tran 0.1n 5.95u 0 0.5n
  meas tran end_p find v(outp) at=4.9u
  meas tran end_n find v(outn) at=4.9u
  meas tran gn find v(xdut.vgn) at=5.489u
  meas tran gp find v(xdut.vgp) at=5.489u
  meas tran hn find v(xdut.hold_n) at=5.489u
  meas tran hp find v(xdut.hold_p) at=5.489u
  meas tran hn2 find v(xdut.hold_n) at=5.519u
  meas tran hp2 find v(xdut.hold_p) at=5.519u
  meas tran start_p find v(outp) at=5.53u
  meas tran start_n find v(outn) at=5.53u
  meas tran next_p find v(outp) at=5.9u
  meas tran next_n find v(outn) at=5.9u
  let next = next_p - next_n
  if $first eq 1
    set r_gn = "$&gn"
    set r_gp = "$&gp"
    set r_hn = "$&hn"
    set r_hp = "$&hp"
    set r_hn2 = "$&hn2"
    set r_hp2 = "$&hp2"
    set r_sp = "$&start_p"
    set r_sn = "$&start_n"
    set r_next = "$&next"
    set first = 0
  end
  let endv = end_p - end_n
  let d_vgn = 1000*(gn - $r_gn)
  let d_vgp = 1000*(gp - $r_gp)
  let d_hn = 1000*(hn - $r_hn)
  let d_hp = 1000*(hp - $r_hp)
  let d_hn2 = 1000*(hn2 - $r_hn2)
  let d_hp2 = 1000*(hp2 - $r_hp2)
  let d_sp = 1000*(start_p - $r_sp)
  let d_sn = 1000*(start_n - $r_sn)
  let d_next = 1000*(next - $r_next)
  echo "case $stop ends at $&endv V: vgn $&d_vgn vgp $&d_vgp hold_n $&d_hn hold_p $&d_hp mV at 489 ns; hold_n $&d_hn2 hold_p $&d_hp2 mV at 519 ns; outp $&d_sp outn $&d_sn mV 10 ns into the next ramp; next result $&d_next mV"
end
.endc
.end
