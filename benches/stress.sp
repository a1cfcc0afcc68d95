Hilt-Ramp device stress: every cds_sampler device, from each state of the range limit's latch, with pixels in and beyond the range at both ends of col
.param period=1u ibias=250n vrst=0.35 beyond=-0.6 q0=0
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}

* Each transient: a pixel beyond the range, then a 0 V pixel. With the reset level at
* 0.35 V the pixel beyond the dark end takes col to 0.95 V, with it at 0.95 V the pixel
* beyond the bright end takes col to 0.35 V, so col stays within its swing.
Vvin vin 0 pwl(0 {beyond} {period} {beyond} {period+1n} 0)

* The range limit's latch can come up in either state: the operating point holds it
* reset for the transient at the dark end and set for the one at the bright end.
.ic v(xstage.xsampler.lim_q)={q0*vdd} v(xstage.xsampler.lim_q_b)={(1-q0)*vdd}

* every net that a sampler device touches, kept through the reset;
* measure.stress fails on one left out
.save cal col outn outp ph_r ph_rd ph_s ph_sd ph_t ph_z vcmi vdd xstage.xn xstage.xp
+ xstage.xsampler.bn xstage.xsampler.bp xstage.xsampler.boot_bot xstage.xsampler.boot_ctl
+ xstage.xsampler.boot_gate xstage.xsampler.boot_off_m
+ xstage.xsampler.boot_top xstage.xsampler.cal_b xstage.xsampler.idle xstage.xsampler.idle_m
+ xstage.xsampler.join xstage.xsampler.join_b xstage.xsampler.join_m xstage.xsampler.r
+ xstage.xsampler.r_b xstage.xsampler.rd_b xstage.xsampler.rd_cm xstage.xsampler.rd_cm_b
+ xstage.xsampler.rd_cm_m xstage.xsampler.rd_col xstage.xsampler.rd_col_b
+ xstage.xsampler.rd_col_m xstage.xsampler.s xstage.xsampler.s_b xstage.xsampler.s_m
+ xstage.xsampler.s_m2 xstage.xsampler.zi xstage.xsampler.zi_m
+ xstage.xsampler.sd_b xstage.xsampler.sd_cm xstage.xsampler.sd_cm_b xstage.xsampler.sd_cm_m
+ xstage.xsampler.sd_col xstage.xsampler.sd_col_b xstage.xsampler.sd_col_m xstage.xsampler.z
+ xstage.xsampler.z_b
+ xstage.tripb xstage.ph_t_zcd xstage.xsampler.az xstage.xsampler.az_b xstage.xsampler.azd
+ xstage.xsampler.azd_b xstage.xsampler.lim_f xstage.xsampler.lim_in
+ xstage.xsampler.lim_in_d xstage.xsampler.lim_o xstage.xsampler.lim_step
+ xstage.xsampler.lim_t_b xstage.xsampler.lim_t_m
+ xstage.xsampler.lim_q xstage.xsampler.lim_q_b
+ xstage.xsampler.az_m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 0.5 ns at most; at 0.25 ns the peaks at tt read 3 to 4 mV lower
let tstop = 2 * period
* the latch reset with the dark end, then set with the bright end
tran 0.2n $&tstop 0 0.5n
wrdata stress_dark_reset.dat all
alterparam q0=1
alterparam vrst=0.95
alterparam beyond=0.6
reset
tran 0.2n $&tstop 0 0.5n
wrdata stress_bright_set.dat all
echo "conversions = 4"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
