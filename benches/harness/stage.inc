* Stage with its surroundings: supplies, references, pixel source, phases and SAR load
* A deck sets .param period, ibias and vrst, drives node vin (the pixel's input, reset
* minus signal level, one level each conversion) and the stage's control pins, and
* includes powerup.inc or brings up vdd, ph_z_power_up and ph_p_power_up itself.

.include $ROOT/spice/hilt_ramp.spice

.param sc = 'period/1u'
.param edge = 0.1n

* Conversions discarded after the benches' operating point. From there the held result
* is within 0.1 mV of its settled value from the second conversion, so two are dropped,
* fewer than the startup row's limit for a supply ramped up with no forced reset.
.param discard=2

* references behind the chip's reference impedance
Vcmi_ref cmi_src 0 0.6
Rcmi cmi_src vcmi 2k
Ccmi vcmi 0 2p
Vcmo_ref cmo_src 0 0.6
Rcmo cmo_src vcmo 2k
Ccmo vcmo 0 2p

* pixel: the reset level, then vrst - vin while the signal is sampled
Vwindow window 0 pulse(0 1 {244n*sc} {4n*sc} {4n*sc} {240n*sc} {period})
Bpix pix 0 V = vrst - v(vin) * v(window)

* pixel source follower
Rcol pix col 10k
Ccol col 0 1p

* bias
Ibias vdd ibias {ibias}

* bench phases, buffered by kit cells for real edges
Vph_z ph_z_src ph_z_power_up pulse({vdd} 0 {475n*sc} {edge} {edge} {430n*sc} {period})
Vph_r ph_r_src 0 pulse(0 {vdd} {10n*sc} {edge} {edge} {220n*sc} {period})
Vph_rd ph_rd_src 0 pulse(0 {vdd} {10n*sc} {edge} {edge} {230n*sc} {period})
Vph_s ph_s_src 0 pulse(0 {vdd} {250n*sc} {edge} {edge} {220n*sc} {period})
Vph_sd ph_sd_src 0 pulse(0 {vdd} {250n*sc} {edge} {edge} {230n*sc} {period})
Vph_p ph_p_src ph_p_power_up pulse(0 {vdd} {490n*sc} {edge} {edge} {30n*sc} {period})
* ph_t ends 15 ns before ph_z at any rate, so that a trip forced by its fall has opened
* the output switch (about 4 ns later at slow corners) before ph_z pulls the outputs to vcmi
Vph_t ph_t_src 0 pulse(0 {vdd} {520n*sc} {edge} {edge} {385n*sc-15n} {period})
Vph_c ph_c_src 0 pulse(0 {vdd} {920n*sc} {edge} {edge} {30n*sc} {period})
Xbuf_z ph_z ph_z_src vdd 0 sg13g2_buf_2
Xbuf_r ph_r ph_r_src vdd 0 sg13g2_buf_2
Xbuf_rd ph_rd ph_rd_src vdd 0 sg13g2_buf_2
Xbuf_s ph_s ph_s_src vdd 0 sg13g2_buf_2
Xbuf_sd ph_sd ph_sd_src vdd 0 sg13g2_buf_2
Xbuf_p ph_p ph_p_src vdd 0 sg13g2_buf_2
Xbuf_t ph_t ph_t_src vdd 0 sg13g2_buf_2
Xbuf_c ph_c ph_c_src vdd 0 sg13g2_buf_2

* SAR sampling capacitors, 250 fF each, inner plate on top
Csar_p_wire sarp 0 2f
Csar_n_wire sarn 0 2f
Xsar_p sarp outp cap_cmim w=12.86u l=12.86u
Xsar_n sarn outn cap_cmim w=12.86u l=12.86u

Xstage col vcmi vcmo ibias outp outn sarp sarn
+ ph_z ph_r ph_rd ph_s ph_sd ph_p ph_t ph_c cal
+ off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0 half_a half_b cmp vdd 0 hilt_ramp
