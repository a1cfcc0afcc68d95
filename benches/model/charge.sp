Hilt-Ramp model: cds_sampler charge transfer with ideal output ramps at the stage's timing
.option method=gear reltol=1e-4
.param slope=3.2e6 gate=50f vrst=0.65 period=1u
.param edge=0.1n
.csparam vdd={vdd}
.csparam slope={slope}

* supplies and vcmi behind the chip's reference impedance
Vdd vdd 0 {vdd}
Vcmi_ref cmi_src 0 0.6
Rcmi cmi_src vcmi 2k
Ccmi vcmi 0 2p

* conversions: 0 V (discarded), -125 mV, +125 mV, 0 V, then +125 mV with cal high
Vvin vin 0 PWL(0 0 999n 0 1000n -0.125 1999n -0.125 2000n 0.125 2999n 0.125 3000n 0 3999n 0
+ 4000n 0.125)
Vwindow window 0 pulse(0 1 244n 4n 4n 240n {period})
Bpix pix 0 V = vrst - v(vin) * v(window)
Rcol pix col 10k
Ccol col 0 1p
Vcal cal_src 0 PWL(0 0 3950n 0 3951n {vdd})

* bench phases through kit buffers, as in the stage's harness
Vph_z ph_z_src 0 pulse({vdd} 0 475n {edge} {edge} 430n {period})
Vph_r ph_r_src 0 pulse(0 {vdd} 10n {edge} {edge} 220n {period})
Vph_rd ph_rd_src 0 pulse(0 {vdd} 10n {edge} {edge} 230n {period})
Vph_s ph_s_src 0 pulse(0 {vdd} 250n {edge} {edge} 220n {period})
Vph_sd ph_sd_src 0 pulse(0 {vdd} 250n {edge} {edge} 230n {period})
Vph_t ph_t_src 0 pulse(0 {vdd} 520n {edge} {edge} 370n {period})
Xbuf_z ph_z ph_z_src vdd 0 sg13g2_buf_2
Xbuf_r ph_r ph_r_src vdd 0 sg13g2_buf_2
Xbuf_rd ph_rd ph_rd_src vdd 0 sg13g2_buf_2
Xbuf_s ph_s ph_s_src vdd 0 sg13g2_buf_2
Xbuf_sd ph_sd ph_sd_src vdd 0 sg13g2_buf_2
Xbuf_t ph_t ph_t_src vdd 0 sg13g2_buf_2
Xbuf_cal cal cal_src vdd 0 sg13g2_buf_2

* The detector never trips here, so tripb stays high.
Xdut col vcmi xp xn outp outn cal ph_z ph_r ph_rd ph_s ph_sd ph_t vdd ph_t_zcd vdd 0 cds_sampler

* The stage's wiring on x and on the outputs, and the detector pair's gates from the zcd
* deck. The SAR capacitors go to a held vcmo, as the output switch holds them until the trip.
Cw_xp xp 0 3f
Cw_xn xn 0 3f
Cgate_p xp 0 {gate}
Cgate_n xn 0 {gate}
Cw_outp outp 0 4f
Cw_outn outn 0 4f
Vcmo sar_cm 0 0.6
Xsar_p sar_cm outp cap_cmim w=12.86u l=12.86u
Xsar_n sar_cm outn cap_cmim w=12.86u l=12.86u

* Ideal ramps from the precharge rails at the given slope, from 520 ns through 40 ns past
* the crossing, joined to the outputs from ph_p to ph_t's fall, with the current sensed.
.param tc0={520n + (vdd + 0)/(2*slope)}
.param tc1={520n + (vdd - 0.5)/(2*slope)}
.param tc2={520n + (vdd + 0.5)/(2*slope)}
.param tc3={520n + (vdd + 0)/(2*slope)}
.param tc4={520n + (vdd + 0)/(2*slope)}
Vramp outp_src 0 PWL(0 0
+ 489n 0 520n 0 {tc0+40n} {slope*(tc0-480n)} 999n {slope*(tc0-480n)} 1000n 0
+ 1520n 0 {1000n+tc1+40n} {slope*(tc1-480n)} 1999n {slope*(tc1-480n)} 2000n 0
+ 2520n 0 {2000n+tc2+40n} {slope*(tc2-480n)} 2999n {slope*(tc2-480n)} 3000n 0
+ 3520n 0 {3000n+tc3+40n} {slope*(tc3-480n)} 3999n {slope*(tc3-480n)} 4000n 0
+ 4520n 0 {4000n+tc4+40n} {slope*(tc4-480n)} 4999n {slope*(tc4-480n)} 5000n 0)
Bramp outn_src 0 V={vdd} - v(outp_src)
Vramp_on ramp_on 0 PULSE(0 1 489n 0.1n 0.1n 400n 1u)
Sramp_p outp_src outp_sw ramp_on 0 ramp_switch
Sramp_n outn_src outn_sw ramp_on 0 ramp_switch
Rramp_p outp_sw outp_r 1k
Rramp_n outn_sw outn_r 1k
Vsense_p outp_r outp 0
Vsense_n outn_r outn 0
.model ramp_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Maximum step 0.5 ns: against 0.25 ns the crossings moved by at most 2 uV and x's common
* mode by 0.03 mV (tt).
.control
set num_threads=1
save v(xp) v(xn) v(outp) v(outn) v(xdut.bp) v(xdut.bn) v(ph_t_zcd) i(Vsense_p) i(Vsense_n)
tran 0.1n 5u 0 0.5n

let xdiff = v(xp) - v(xn)
let out = v(outp) - v(outn)
let x_common = (v(xp) + v(xn))/2
let plate_common = (v(xdut.bp) + v(xdut.bn))/2
let k = 1
while k < 5
  let from = k*1u + 530n
  let to = k*1u + 880n
  meas tran cross find out when xdiff=0 rise=1 from=$&from to=$&to
  meas tran below find out when xdiff=-0.02 rise=1 from=$&from to=$&to
  let ratio = (cross - below)/0.02
  echo "cross_$&k = $&cross"
  echo "x_ratio_$&k = $&ratio"
  let joined = k*1u + 530n
  meas tran xcm find x_common at=$&joined
  meas tran plates find plate_common at=$&joined
  echo "x_common_$&k = $&xcm"
  echo "plate_common_$&k = $&plates"
  let k = k + 1
end

* output load on each side over the swing, from the +125 mV conversion
let k = 0
while k < 9
  let level = 0.1*(k + 1)
  let falling = vdd - level
  meas tran at_p when v(outp)=$&level rise=1 from=2520n to=2990n
  meas tran ip find i(Vsense_p) at=$&at_p
  meas tran at_n when v(outn)=$&falling fall=1 from=2520n to=2990n
  meas tran in find i(Vsense_n) at=$&at_n
  let load_p = 1e15*ip/slope
  let load_n = -1e15*in/slope
  echo "load_p_$&k = $&load_p"
  echo "load_n_$&k = $&load_n"
  let k = k + 1
end
* range limit, outp where the detector's ph_t falls in the +125 mV conversion, whose ramp
* runs on past the limit
let half = vdd/2
meas tran limit_at when v(ph_t_zcd)=$&half fall=1 from=2530n to=2890n
meas tran limit find v(outp) at=$&limit_at
echo "limit_v = $&limit"
echo "conversions = 5"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
