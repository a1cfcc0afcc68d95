* CDS sampler: bottom-plate sampled C1 = 4 Cu, C2 = 1 Cu on each side
.subckt cds_sampler col vcmi xp xn outp outn cal ph_z ph_r ph_rd ph_s ph_sd ph_t tripb ph_t_zcd vdd vss

* C1p, four units, top plate on xp
XC1p1 xp bp cap_cmim w=7.07u l=7.07u
XC1p2 xp bp cap_cmim w=7.07u l=7.07u
XC1p3 xp bp cap_cmim w=7.07u l=7.07u
XC1p4 xp bp cap_cmim w=7.07u l=7.07u

* C1n, four units
XC1n1 xn bn cap_cmim w=7.07u l=7.07u
XC1n2 xn bn cap_cmim w=7.07u l=7.07u
XC1n3 xn bn cap_cmim w=7.07u l=7.07u
XC1n4 xn bn cap_cmim w=7.07u l=7.07u

* C2p, C2n
XC2p xp outp cap_cmim w=7.07u l=7.07u
XC2n xn outn cap_cmim w=7.07u l=7.07u

* estimated plate loads, 2% of each MIM bottom plate
Cplate_bp bp vss 6f
Cplate_bn bn vss 6f
Cplate_outp outp vss 1.5f
Cplate_outn outn vss 1.5f

* estimated wire loads
Cwire_xp xp vss 1f
Cwire_xn xn vss 1f
Cwire_bp bp vss 1f
Cwire_bn bn vss 1f
Cwire_outp outp vss 1f
Cwire_outn outn vss 1f
Cwire_col col vss 1f
Cwire_vcmi vcmi vss 1f

* top-plate switches
* under 30 kOhm at vcmi at ss_cold, small fixed injection
XMtop_pn xp r vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
XMtop_pp xp r_b vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtop_nn xn s vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1
XMtop_np xn s_b vcmi vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bottom-plate switches to col
* under 20 kOhm over 0.35 to 0.95 V at ss_cold
XMbot_pn bp rd_col col vss sg13_lv_nmos w=4u l=0.13u ng=2
XMbot_pp bp rd_col_b col vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMbot_nn bn sd_col col vss sg13_lv_nmos w=4u l=0.13u ng=2
XMbot_np bn sd_col_b col vdd sg13_lv_pmos w=8u l=0.13u ng=4

* calibration short to vcmi
* The same devices as the col switches, so that a calibration conversion samples, settles
* and injects as a column conversion does. At a quarter of their size the cal path read
* 1.3 mV on the SAR plates (0.4 mV input-referred) above the column path at the same
* code (ff_hot, mismatch sample 4), an offset the search nulled and a conversion kept.
XMcal_pn bp rd_cm vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XMcal_pp bp rd_cm_b vcmi vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMcal_nn bn sd_cm vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XMcal_np bn sd_cm_b vcmi vdd sg13_lv_pmos w=8u l=0.13u ng=4

* joining switch
* The gate is bootstrapped to bp + vdd because the joined plates sit anywhere from
* 0.35 to 0.95 V, where a plain transmission gate at ss_cold is tens of kOhm. The
* ramp current through it (C1/2 times 1.2 mV/ns) would then give a col-dependent offset.
* under 200 Ohm at ss_cold, 0.15 mV output offset
XMjoin bp boot_gate bn vss sg13_lv_nmos w=10u l=0.13u ng=4

* bootstrap
* Sized for boot_gate - bp of 0.94 V at ss_cold with col at 0.95 V. The charge that the
* bottom-plate pull-down of boot_ctl brings at the start of join is lost through
* boot_chg and costs about 3% of the swing.
XCboot boot_top boot_bot cap_cmim w=12.5u l=12.5u
* estimated plate load
Cplate_boot boot_bot vss 5f
* lowers boot_top by bp at the fall of join, ahead of boot_off
XMboot_dis boot_bot join_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1
* n-wells on boot_top, which never falls below vdd
* boot_chg is wide so that it holds boot_top at vdd while boot_gate takes its first
* charge. boot_bot floats then, and at 1 um it fell 0.25 V below ground.
XMboot_chg boot_top boot_gate vdd boot_top sg13_lv_pmos w=6u l=0.13u ng=2
XMboot_top boot_gate boot_ctl boot_top boot_top sg13_lv_pmos w=1u l=0.13u ng=1
* Small. At 6 um the sampler's block bench read out_error_mv -1.3 mV at ff, 85 C and
* 1.08 V, against -0.2 mV at 1 um.
XMboot_bot boot_bot boot_gate bp vss sg13_lv_nmos w=1u l=0.13u ng=1
* Cascode keeps boot_gate, up to vdd + bp, off the pull-down drain. It is wider than
* the long pull-down so that boot_off_m stays up while boot_gate falls.
XMboot_off boot_gate vdd boot_off_m vss sg13_lv_nmos w=2u l=0.13u ng=1
XMboot_offd boot_off_m join_b vss vss sg13_lv_nmos w=1u l=0.5u ng=1
* boot_ctl is pulled to the capacitor's bottom plate, which is at ground when join rises
* and at bp once the switch is on, so no pair of terminals sees much more than vdd. A
* transmission gate, so that boot_ctl follows bp over the whole column range and is let
* go with join, before boot_ctlp raises it.
XMboot_ctl boot_ctl join boot_bot vss sg13_lv_nmos w=1u l=0.13u ng=1
XMboot_ctlq boot_ctl join_b boot_bot vdd sg13_lv_pmos w=1u l=0.13u ng=1
* weak, so that the pull-down wins at the start of join
XMboot_ctlu boot_ctl boot_gate boot_top boot_top sg13_lv_pmos w=0.3u l=0.13u ng=1
* boot_ctl rises with the fall of join, so that boot_top is cut off the gate before
* boot_off pulls it down. Raised by boot_ctlu alone, it waited for boot_gate to fall, and
* boot_chg fed boot_off through boot_top for about 5 ns (75 uA at ss_cold). The well is
* on vdd to add no load to boot_top, and the channel keeps boot_ctl near vdd while it is on.
XMboot_ctlp boot_ctl join vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output reset to vcmi
* outp - outn under 10 uV by the strobe at ss_cold, with the 250 fF SAR load
XMz_pn outp z vcmi vss sg13_lv_nmos w=8u l=0.13u ng=4
XMz_pp outp z_b vcmi vdd sg13_lv_pmos w=16u l=0.13u ng=8
XMz_nn outn z vcmi vss sg13_lv_nmos w=8u l=0.13u ng=4
XMz_np outn z_b vcmi vdd sg13_lv_pmos w=16u l=0.13u ng=8

* range limit
* A pixel beyond the bright end never crosses, so the detector's tail and the ramp sources
* would run until the fall of ph_t. The detector gets its own ph_t, which falls once outp
* passes (vdd + vcmi)/2 and forces the trip there. While the ramps run, the range ends near
* vdd/2 + 0.23 V on outp, 70 mV short of the limit at every supply. The inverter is
* autozeroed from the rise of ph_z to the rise of ph_r, with outp at vcmi and nothing being
* sampled, and its input is then lowered by vdd - vcmi through two units against the four
* from outp.
XClim_in1 lim_in outp cap_cmim w=1.84u l=1.84u
XClim_in2 lim_in outp cap_cmim w=1.84u l=1.84u
XClim_in3 lim_in outp cap_cmim w=1.84u l=1.84u
XClim_in4 lim_in outp cap_cmim w=1.84u l=1.84u
XClim_step1 lim_in lim_step cap_cmim w=1.84u l=1.84u
XClim_step2 lim_in lim_step cap_cmim w=1.84u l=1.84u

* autozero window, from the rise of ph_z until ph_r
* The latch is set while ph_z is low and reset by ph_r, so a latch that comes up reset is
* set before the first window. Two cross-coupled inverters with an nMOS to ground on each
* side; with no series stack in the latch, no node of it floats. The set and reset devices
* are about ten times as strong as the inverters' pMOS, which they overcome to flip it.
XMlq_n lim_q lim_q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMlq_p lim_q lim_q_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMlqb_n lim_q_b lim_q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMlqb_p lim_q_b lim_q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMlq_r lim_q ph_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlq_s lim_q_b z_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XClim_q lim_q vss cap_cmim w=1.84u l=1.84u
XClim_q_b lim_q_b vss cap_cmim w=1.84u l=1.84u
* lim_q_b at the top of the stack: with z_b there, its rise at the fall of ph_z lifted the
* floating middle 0.2 V above vdd.
XMaz1n az z_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMaz2n az lim_q_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMaz1p az_m lim_q_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMaz2p az z_b az_m vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMaz3n az_b az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMaz3p az_b az vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* limit inverter
* The footer is on in the autozero window and from ph_p until the trip; through ph_p outp
* is at ground, and the inverter's input far below its threshold. Elsewhere the inverter
* would sit near its threshold, with outp at vcmi or just past the limit. Each footer is
* one device to ground, so that no edge of ph_t reaches lim_f.
* The narrowest devices, so that the gate, whose capacitance changes as lim_in nears the
* threshold, is a small part of the load that the limit puts on outp. With 0.3 by 2 um the
* P ramp's load rose by 0.9 % over the range and the stage's gain by 0.13 %.
XMlim_n lim_o lim_in lim_f vss sg13_lv_nmos w=0.15u l=1u ng=1
XMlim_p lim_o lim_in vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XMlim_fz lim_f az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlim_fr lim_f tripb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* lim_f floats while both footers are off, and the fall of az or tripb kicks it below
* ground under lim_o at vdd; with three units it stays within 30 mV of ground.
XClim_f1 lim_f vss cap_cmim w=1.84u l=1.84u
XClim_f2 lim_f vss cap_cmim w=1.84u l=1.84u
XClim_f3 lim_f vss cap_cmim w=1.84u l=1.84u
XMlim_zn lim_in az lim_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMlim_zp lim_in az_b lim_o vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* step to vcmi, two inverters after the autozero switch opens
XMlim_d1n azd az_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlim_d1p azd az_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlim_d2n azd_b azd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlim_d2p azd_b azd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlim_sn lim_step azd_b vcmi vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMlim_sp lim_step azd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ph_t_zcd = ph_t and lim_o
* Skewed so that the gate switches while lim_o is still high, early on the slow fall of
* the inverter's output. After a forced trip the footer
* lets lim_o rise again, and ph_t_zcd returns high for the rest of ph_t. The detector's
* trip latch holds, and its tail stays off until ph_p.
XMlim_a1n lim_t_b ph_t lim_t_m vss sg13_lv_nmos w=2u l=0.13u ng=1
XMlim_a2n lim_t_m lim_o vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMlim_a1p lim_t_b ph_t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMlim_a2p lim_t_b lim_o vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMlim_tn ph_t_zcd lim_t_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlim_tp ph_t_zcd lim_t_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Dummy limit on outn, so that both outputs carry the same load and the same kicks. It is
* autozeroed to the limit inverter's output, and two gates of the inverter's size stand in
* for its input.
XClim_in1_d lim_in_d outn cap_cmim w=1.84u l=1.84u
XClim_in2_d lim_in_d outn cap_cmim w=1.84u l=1.84u
XClim_in3_d lim_in_d outn cap_cmim w=1.84u l=1.84u
XClim_in4_d lim_in_d outn cap_cmim w=1.84u l=1.84u
XClim_step1_d lim_in_d lim_step cap_cmim w=1.84u l=1.84u
XClim_step2_d lim_in_d lim_step cap_cmim w=1.84u l=1.84u
XMlim_n_d vss lim_in_d vss vss sg13_lv_nmos w=0.15u l=1u ng=1
XMlim_p_d vdd lim_in_d vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XMlim_zn_d lim_in_d az lim_o vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMlim_zp_d lim_in_d az_b lim_o vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* Load on the node between the gate's nMOS. Bare, it was kicked 0.16 V below ground by
* the start of the autozero, 1.495 V across the device above it at ss_cold and 1.32 V.
XClim_t_m lim_t_m vss cap_cmim w=1.84u l=1.84u

* estimated wire loads of the limit
Cwire_lim_in lim_in vss 1f
Cwire_lim_in_d lim_in_d vss 1f
Cwire_ph_t_zcd ph_t_zcd vss 2f

* phase buffers
XMr1n r_b ph_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr1p r_b ph_r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMr2n r r_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMr2p r r_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* xn is held at vcmi from ph_r on, not only in ph_s. Left floating where the last conversion's
* ph_z put it, xn stepped back to vcmi at the start of ph_s with xp already locked, and about
* 1.5 fF between them in the drawn detector carried 0.2 mV of that step into xp - xn.
* xn is also held from the rise of ph_z, once the result is in the SAR, so it is held
* from then to the end of ph_s. Left floating there, xn followed outn down as ph_z pulled
* outn to vcmi. With xn near ground, as after power-up or a long idle and at the benches'
* operating point, and outn at vdd from ph_p, the first ph_z took xn 0.28 V below ground
* with XMtop_np's gate at vdd, 1.67 V across them at ss_cold and 1.32 V.
* zi = ph_z and not ph_sd
XMzi1n zi z_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMzi2n zi ph_sd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMzi1p zi_m z_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMzi2p zi ph_sd zi_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
* weak keeper: holds the middle of the stack at vdd while ph_sd holds the lower device
* off. Floating there, it was lifted 0.22 V above vdd by the rise of z_b.
XMzi3p zi_m sd_b vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
* s_b = not (ph_r or ph_s or zi); the pMOS stack is three high, so each is 3 um.
* zi is at the top of the stack: in the middle, its gate rising with ph_z lifted s_b
* 76 mV above vdd through the stack as xn dipped, 1.535 V across XMtop_np at ss_cold.
XMs1n s_b ph_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs1r s_b ph_r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs1z s_b zi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs1y s_m2 zi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMs1p s_m ph_r s_m2 vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMs1q s_b ph_s s_m vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMs2n s s_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs2p s s_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMz1n z_b ph_z vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMz1p z_b ph_z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMz2n z z_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMz2p z z_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* cal gating of the bottom-plate phases
XMcaln cal_b cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMcalp cal_b cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMrdn rd_b ph_rd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrdp rd_b ph_rd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMsdn sd_b ph_sd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsdp sd_b ph_sd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* rd_col = ph_rd and not cal
XMrc1n rd_col rd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrc2n rd_col cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrc1p rd_col_m rd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMrc2p rd_col cal rd_col_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
* keeps the middle of the stack at vdd while cal holds the lower device off
XMrc4p rd_col_m cal_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrc3n rd_col_b rd_col vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrc3p rd_col_b rd_col vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* rd_cm = ph_rd and cal
XMrm1n rd_cm rd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrm2n rd_cm cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrm1p rd_cm_m rd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMrm2p rd_cm cal_b rd_cm_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
* keeps the middle of the stack at vdd while cal_b holds the lower device off
XMrm4p rd_cm_m cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMrm3n rd_cm_b rd_cm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrm3p rd_cm_b rd_cm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sd_col = ph_sd and not cal
XMsc1n sd_col sd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsc2n sd_col cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsc1p sd_col_m sd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsc2p sd_col cal sd_col_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
* keeps the middle of the stack at vdd while cal holds the lower device off
XMsc4p sd_col_m cal_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsc3n sd_col_b sd_col vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsc3p sd_col_b sd_col vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* sd_cm = ph_sd and cal
XMsm1n sd_cm sd_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm2n sd_cm cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm1p sd_cm_m sd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsm2p sd_cm cal_b sd_cm_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
* keeps the middle of the stack at vdd while cal_b holds the lower device off
XMsm4p sd_cm_m cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XMsm3n sd_cm_b sd_cm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsm3p sd_cm_b sd_cm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* join = ph_t or (neither ph_z nor ph_sd)
* The plates are joined from the end of ph_sd, not only in ph_t. Both top plates are
* locked by then, and left floating apart through ph_p they would take bn above vdd
* and xp down to 0.2 V.
XMj1n idle ph_z vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMj2n idle ph_sd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMj1p idle_m ph_z vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMj2p idle ph_sd idle_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMj3n join_b ph_t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMj4n join_b idle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* Idle at the top of the stack, so that the middle is low when ph_t rises. Floating at
* vdd there, it is lifted about 0.3 V above vdd by the edge.
XMj3p join_m idle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMj4p join_b ph_t join_m vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMj5n join join_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMj5p join join_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends cds_sampler
