cds_sampler testbench: charge equation, cal short, settling and output reset

* The operating point fails at ss_cold with the plates floating. A 1 TOhm shunt
* on every node fixes it and leaks well under 1 aC from x in a conversion.
.option method=gear reltol=1e-4 rshunt=1e12

* period k: col levels, cal, ideal differential output 4 (Vrst - Vsig)
* 1: 0.90 / 0.80      2: 0.35 / 0.35     3: 0.95 / 0.95
* 4: cal, 0.90 / 0.35 5: 0.60 / 0.725
.param slope=3.5e6
.param d1=0.1 d2=0 d3=0 d4=0 d5=-0.125
.param tc1={520n + (4*d1 + vdd)/(2*slope)}
.param tc2={1520n + (4*d2 + vdd)/(2*slope)}
.param tc3={2520n + (4*d3 + vdd)/(2*slope)}
.param tc4={3520n + (4*d4 + vdd)/(2*slope)}
.param tc5={4520n + (4*d5 + vdd)/(2*slope)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* vcmi reference
Vcm cm_src 0 0.6
Rcm cm_src vcmi 2k
Ccm vcmi 0 2p

* pixel column
Vcol col_src 0 PWL(0 0.9 242n 0.9 245n 0.8
+ 1001n 0.8 1003n 0.35
+ 2001n 0.35 2003n 0.95
+ 3001n 0.95 3003n 0.9 3242n 0.9 3245n 0.35
+ 4001n 0.35 4003n 0.6 4242n 0.6 4245n 0.725)
Rcol col_src col 10k
Ccol col 0 1p

* phases through kit buffers
Vph_z z_src 0 PULSE({vdd} 0 475n 1n 1n 429n 1u)
Vph_r r_src 0 PULSE(0 {vdd} 10n 1n 1n 219n 1u)
Vph_rd rd_src 0 PULSE(0 {vdd} 10n 1n 1n 229n 1u)
Vph_s s_src 0 PULSE(0 {vdd} 250n 1n 1n 219n 1u)
Vph_sd sd_src 0 PULSE(0 {vdd} 250n 1n 1n 229n 1u)
Vph_t t_src 0 PULSE(0 {vdd} 520n 1n 1n 379n 1u)
Vcal cal_src 0 PWL(0 0 3002n 0 3003n {vdd} 4002n {vdd} 4003n 0)
Xbuf_z ph_z z_src vdd vss sg13g2_buf_1
Xbuf_r ph_r r_src vdd vss sg13g2_buf_1
Xbuf_rd ph_rd rd_src vdd vss sg13g2_buf_1
Xbuf_s ph_s s_src vdd vss sg13g2_buf_1
Xbuf_sd ph_sd sd_src vdd vss sg13g2_buf_1
Xbuf_t ph_t t_src vdd vss sg13g2_buf_1
Xbuf_cal cal cal_src vdd vss sg13g2_buf_1

* sampler supply, sensed apart from the phase buffers
Vsupply vdd vdd_sampler 0
Xdut col vcmi xp xn outp outn cal ph_z ph_r ph_rd ph_s ph_sd ph_t vdd ph_t_zcd vdd_sampler vss cds_sampler

* SAR capacitors
Vsar sar_cm 0 0.6
XCsarp outp sar_cm cap_cmim w=12.91u l=12.91u
XCsarn outn sar_cm cap_cmim w=12.91u l=12.91u

* ramp emulation
* The bench ramps stand in for the sources and run past the crossing by 40 ns,
* then settle on the ideal output so that x can be read statically.
Vramp outp_src 0 PWL(0 0
+ 489n 0 520n 0 {tc1+40n} {slope*(tc1-480n)} {tc1+60n} {vdd/2+2*d1} 900n {vdd/2+2*d1}
+ 1489n 0 1520n 0 {tc2+40n} {slope*(tc2-1480n)} {tc2+60n} {vdd/2+2*d2} 1900n {vdd/2+2*d2}
+ 2489n 0 2520n 0 {tc3+40n} {slope*(tc3-2480n)} {tc3+60n} {vdd/2+2*d3} 2900n {vdd/2+2*d3}
+ 3489n 0 3520n 0 {tc4+40n} {slope*(tc4-3480n)} {tc4+60n} {vdd/2+2*d4} 3900n {vdd/2+2*d4}
+ 4489n 0 4520n 0 {tc5+40n} {slope*(tc5-4480n)} {tc5+60n} {vdd/2+2*d5} 4900n {vdd/2+2*d5})
Bramp outn_src 0 V={vdd} - v(outp_src)
Vramp_on ramp_on 0 PULSE(0 1 489n 0.1n 0.1n 411n 1u)
Sramp_p outp_src outp_sw ramp_on 0 ramp_switch
Sramp_n outn_src outn_sw ramp_on 0 ramp_switch
Rramp_p outp_sw outp 1k
Rramp_n outn_sw outn 1k
.model ramp_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.save i(vsupply) v(xp) v(xn) v(outp) v(outn) v(vcmi) v(xdut.bp) v(xdut.bn) v(xdut.boot_gate)

.control
set num_threads=1
tran 0.2n 5000n 0 1n
let x_diff = v(xp) - v(xn)
let out_diff = v(outp) - v(outn)
let xp_rel = v(xp) - v(vcmi)
let xn_rel = v(xn) - v(vcmi)
let outp_rel = v(outp) - v(vcmi)
let outn_rel = v(outn) - v(vcmi)
let join_drive = v(xdut.boot_gate) - v(xdut.bp)

compose ideal values 0.4 0 0 0 (-0.5)
compose vrst values 0.9 0.35 0.95 0.9 0.6
compose vsig values 0.8 0.35 0.95 0.35 0.725
let out_error = vector(5)
let x_error = vector(5)
let sample_error = vector(5)
let reset_error = vector(5)
let edge_charge = vector(5)
let edge_late = vector(5)
let supply = i(vsupply)
let k = 0
while k < 5
  let t_ramp = k*1u + 520n
  let t_hold = k*1u + 890n
  let t_lock_p = k*1u + 229n
  let t_lock_n = k*1u + 469n
  let t_strobe = k*1u + 920n
  meas tran out_cross find out_diff when x_diff=0 rise=1 td=$&t_ramp
  meas tran x_hold find x_diff at=$&t_hold
  meas tran bp_lock find v(xdut.bp) at=$&t_lock_p
  meas tran bn_lock find v(xdut.bn) at=$&t_lock_n
  meas tran xp_lock find xp_rel at=$&t_lock_p
  meas tran xn_lock find xn_rel at=$&t_lock_n
  meas tran outp_lock find outp_rel at=$&t_lock_p
  meas tran outn_lock find outn_rel at=$&t_lock_n
  meas tran z_strobe find out_diff at=$&t_strobe
  let out_error[k] = (out_cross - ideal[k])*1000
  let x_error[k] = x_hold*1000
  let bp_target = vrst[k]
  let bn_target = vsig[k]
  if k = 3
    let bp_target = 0.6
    let bn_target = 0.6
  end
  let lock_errors = vector(6)
  let lock_errors[0] = abs(bp_lock - bp_target)
  let lock_errors[1] = abs(bn_lock - bn_target)
  let lock_errors[2] = abs(xp_lock)
  let lock_errors[3] = abs(xn_lock)
  let lock_errors[4] = abs(outp_lock)
  let lock_errors[5] = abs(outn_lock)
  let sample_error[k] = vecmax(lock_errors)*1000
  let reset_error[k] = z_strobe*1000

  * supply around join's fall at ph_z
  * The late window starts 1 ns after the edge, past the buffers' own spike, and
  * holds what the bootstrap draws while it turns off and recharges.
  let t_edge = k*1u + 895n
  let t_late = k*1u + 907n
  let t_settled = k*1u + 935n
  meas tran z_charge integ supply from=$&t_edge to=$&t_settled
  meas tran z_late max supply from=$&t_late to=$&t_settled
  let edge_charge[k] = z_charge*1e15
  let edge_late[k] = z_late*1e6
  let k = k + 1
end
print out_error x_error sample_error reset_error edge_charge edge_late

* summary
let x_error_mv = x_error[0]
let x_error_neg_mv = x_error[4]
let out_error_mv = out_error[0]
let out_error_neg_mv = out_error[4]
let injection_mv = x_error[2] - x_error[1]
let out_injection_mv = out_error[2] - out_error[1]
let cal_error_mv = x_error[3]
meas tran join_vgs min join_drive from=530n to=890n
let settle_mv = vecmax(sample_error)
let reset_mv = vecmax(abs(reset_error))
let edge_charge_fc = vecmax(edge_charge)
let edge_late_ua = vecmax(edge_late)
echo "x_error_mv = $&x_error_mv"
echo "x_error_neg_mv = $&x_error_neg_mv"
echo "out_error_mv = $&out_error_mv"
echo "out_error_neg_mv = $&out_error_neg_mv"
echo "injection_mv = $&injection_mv"
echo "out_injection_mv = $&out_injection_mv"
echo "cal_error_mv = $&cal_error_mv"
echo "settle_mv = $&settle_mv"
echo "reset_mv = $&reset_mv"
echo "join_vgs = $&join_vgs"
echo "edge_charge_fc = $&edge_charge_fc"
echo "edge_late_ua = $&edge_late_ua"
.endc

.end
