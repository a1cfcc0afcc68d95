* Hilt-Ramp ramp sources, P up on outp and N down on outn
.subckt ramp_source ibias outp outn ph_p ph_t trip vbn vdd vss

* N cascode bias, ibias sets vcasn on its own pin
* long and narrow so the N bottoms sit near 0.2 V
XMcasn_diode ibias ibias vss vss sg13_lv_nmos w=0.6u l=24u ng=2
XMcasp_feed vcasp ibias vss vss sg13_lv_nmos w=0.3u l=24u ng=1
* two units, drawn common-centroid with the two diode units
XMpref_feed vgp ibias vss vss sg13_lv_nmos w=0.6u l=24u ng=2

* P cascode bias
* P bottoms near 0.15 V below vdd
XMcasp_diode vcasp vcasp vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1

* P reference, 250 nA in two units drawn on either side of the P bottoms' centroid. Two single
* units, pref and nfeed, cannot both sit at the centroid; nfeed does, and pref's two units pair
* about it, for 125 nA more than one unit.
XMpref pref vgp vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XMpref_cas vgp vcasp pref vdd sg13_lv_pmos w=2u l=1u ng=1

* N reference, fed by the P unit drawn at the P bottoms' centroid
XMnfeed nfeed vgp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XMnfeed_cas vgn vcasp nfeed vdd sg13_lv_pmos w=1u l=1u ng=1
XMnref_cas vgn ibias nref vss sg13_lv_nmos w=2u l=1u ng=1
* strong inversion keeps vgn above the cascode knee at ff_hot
XMnref nref vgn vss vss sg13_lv_nmos w=0.5u l=8u ng=1

* vbn diode, 250 nA from two P units
XMvbn_feed vbn_feed vgp vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XMvbn_feed_cas vbn vcasp vbn_feed vdd sg13_lv_pmos w=2u l=1u ng=2
XMvbn vbn vbn vss vss sg13_lv_nmos w=2u l=1u ng=1

* Output cascode gates on lines of their own. The outputs' steps reach the cascodes' gates
* through their gate-drain capacitance; on ibias and vcasp they reached the reference branches,
* and ph_p copied what was left onto the held gates, so each conversion moved the next. Each line
* is a copy of its reference diode, fed from the other side, and reaches the references only
* through the overlap capacitance of its feed's drain. Every device is a pair of the reference's
* units in series, which carries half the unit's current (62.5 nA) at the unit's own voltage
* (within 0.6 mV at tt), for 0.075 uW a line. The P feed has a cascode like the P reference's, which
* gives it the reference's drain voltage.
XMcasn_out_feed_a casn_out_feed_mid vgp vdd vdd sg13_lv_pmos w=1u l=4u ng=1
XMcasn_out_feed_b casn_out_feed vgp casn_out_feed_mid vdd sg13_lv_pmos w=1u l=4u ng=1
XMcasn_out_feed_cas vcasn_out vcasp casn_out_feed vdd sg13_lv_pmos w=1u l=2u ng=1
XMcasn_out_diode_a casn_out_mid vcasn_out vss vss sg13_lv_nmos w=0.3u l=24u ng=1
XMcasn_out_diode_b vcasn_out vcasn_out casn_out_mid vss sg13_lv_nmos w=0.3u l=24u ng=1

* vcasn_out start-up
* At 62.5 nA the line's 600 fF takes about 4 us to rise after power-up, and the startup bench
* needed seven conversions. The pair compares the line with ibias, the level it copies, and
* the follower lifts the line while it is more than about 50 mV low (sense four times the
* reference, in weak inversion). In steady state kick_n sits near kick_tail, the follower is
* off and the line settles as before. The pair is 4 um long because a first cut with 48 um
* of channel answered so slowly that its follower lifted the line 150 mV past its level.
* The pair is drawn side by side, since its mismatch is a few mV against the 50 mV threshold.
XMkick_tail_a kick_tail_mid ibias vss vss sg13_lv_nmos w=0.3u l=24u ng=1
XMkick_tail_b kick_tail ibias kick_tail_mid vss sg13_lv_nmos w=0.3u l=24u ng=1
XMkick_ref kick_ref ibias kick_tail vss sg13_lv_nmos w=0.3u l=4u ng=1
XMkick_sense kick_n vcasn_out kick_tail vss sg13_lv_nmos w=1.2u l=4u ng=4
XMkick_mirror kick_ref kick_ref vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMkick_load kick_n kick_ref vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1
XMkick vdd kick_n vcasn_out vss sg13_lv_nmos w=0.3u l=8u ng=1

XMcasp_out_feed_a casp_out_feed_mid ibias vss vss sg13_lv_nmos w=0.3u l=24u ng=1
XMcasp_out_feed_b vcasp_out ibias casp_out_feed_mid vss sg13_lv_nmos w=0.3u l=24u ng=1
XMcasp_out_diode_a casp_out_mid vcasp_out vdd vdd sg13_lv_pmos w=0.3u l=6u ng=1
XMcasp_out_diode_b vcasp_out vcasp_out casp_out_mid vdd sg13_lv_pmos w=0.3u l=6u ng=1

* Bias decoupling. None on vgn: the held N gates join it for 630 ns a conversion and carry
* enough of their own, and more only slowed their settling after power-up.
XCvgp vgp vdd cap_cmim w=10u l=10u
XCcasn ibias vss cap_cmim w=10u l=10u
XCcasp vcasp vdd cap_cmim w=10u l=10u
* the zcd tail switches on vbn
XCvbn vbn vss cap_cmim w=10u l=10u
* The output cascodes' lines. The fall of outn pulls vcasn_out down through the N cascodes'
* gate-drain capacitance while it ramps, and the line settles over about the ramp's length; with
* 150 fF the N slope at the bottom of the range moved by 1.07 % at ss_cold, with 600 fF 0.82 %
* (0.90 % with the gates on ibias). The P cascodes are half as wide and one capacitor does.
XCcasn_out vcasn_out vss cap_cmim w=10u l=10u
XCcasn_out2 vcasn_out vss cap_cmim w=10u l=10u
XCcasn_out3 vcasn_out vss cap_cmim w=10u l=10u
XCcasn_out4 vcasn_out vss cap_cmim w=10u l=10u
XCcasp_out vcasp_out vdd cap_cmim w=10u l=10u

* run while ph_t is high and trip is low
XMtrip_n trip_b trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMtrip_p trip_b trip vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrun_n1 run_b ph_t run_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMrun_n2 run_mid trip_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMrun_p1 run_b ph_t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrun_p2 run_b trip_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrun_n run run_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrun_p run run_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Refresh and dump while ph_t is low, from its fall to its next rise (ph_p lies inside). The held
* gates follow the mirror for 630 ns a conversion, where 30 ns of ph_p closed only a third of their
* error, and the stage is within 0.1 mV of its settled result after the first conversion, for
* 1.8 uW of dumped current. At power-up the same term gives the held gates a DC path.
XMidle_n1 idle ph_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMidle_p1 idle ph_t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrefresh_n1 refresh_b ph_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrefresh_n2 refresh_b idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrefresh_p1 refresh_mid ph_p vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMrefresh_p2 refresh_b idle refresh_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XMrefresh_n refresh refresh_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMrefresh_p refresh refresh_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* precharge drive
XMpre_bn pre_b ph_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpre_bp pre_b ph_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMpre_n pre pre_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMpre_p pre pre_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Sampled bottom gates. The bottoms swing between saturation and triode at every start and stop,
* and their channel charge would kick vgn and vgp for hundreds of ns. The gates are held on their own
* caps instead and only joined to the mirror in steady state during ph_p.
XMhold_n hold_n refresh vgn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* half-size dummies cancel switch injection
XMhold_n_dummy hold_n refresh_b hold_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMhold_p hold_p refresh_b vgp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMhold_p_dummy hold_p refresh hold_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XChold_n hold_n vss cap_cmim w=10u l=10u
XChold_p hold_p vdd cap_cmim w=10u l=10u

* N source, 10 units steered to outn or to vdd
* strong inversion, matches the N reference unit
XMn_bottom steer_n hold_n vss vss sg13_lv_nmos w=5u l=8u ng=10
XMn_switch_out cas_n run steer_n vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn_switch_dump dump_n refresh steer_n vss sg13_lv_nmos w=1u l=0.13u ng=1
* short cascode keeps the channel charge at each start under 1 fC
* The output cascodes' sources are left to float when a source stops, so each
* cascode cuts itself off in the forward direction. Parked at the opposite rail, a
* cascode conducted backwards into an output near its own rail until the hold, which
* compressed the top of the range at slow corners.
XMn_cas_out outn vcasn_out cas_n vss sg13_lv_nmos w=20u l=1u ng=10
XMn_cas_dump vdd vcasn_out dump_n vss sg13_lv_nmos w=20u l=1u ng=10
XMn_park_dump dump_n refresh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* P source, 10 units steered to outp or to vss
XMp_bottom steer_p hold_p vdd vdd sg13_lv_pmos w=10u l=4u ng=10
XMp_switch_out cas_p run_b steer_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMp_switch_dump dump_p refresh_b steer_p vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMp_cas_out outp vcasp_out cas_p vdd sg13_lv_pmos w=10u l=1u ng=10
XMp_cas_dump vss vcasp_out dump_p vdd sg13_lv_pmos w=10u l=1u ng=10
XMp_park_dump dump_p refresh_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Drain dummies, half as wide with both diffusions on the output, so that each output carries
* about as much diffusion and overlap as the other source's cascode drain, without a channel
* (not compared on the extraction; the handoff row's common mode is what it protects). With the far side on the
* opposite rail, an output left at its precharge rail by a pixel clipped at the start saw
* zero gate voltage and over 1 V across the dummy: 98 nA into outp at ff_hot, which moved
* the held clipped result by about 0.1 V before ph_z.
XMn_dummy outp vss outp vss sg13_lv_nmos w=10u l=1u ng=5
XMp_dummy outn vdd outn vdd sg13_lv_pmos w=5u l=1u ng=5

* precharge, stacked against leakage, with mirrored dummies
XMpre_outp outp pre pre_mid_n vss sg13_lv_nmos w=1u l=0.3u ng=1
XMpre_outp2 pre_mid_n pre vss vss sg13_lv_nmos w=1u l=0.3u ng=1
XMpre_outn outn pre_b pre_mid_p vdd sg13_lv_pmos w=2u l=0.3u ng=1
XMpre_outn2 pre_mid_p pre_b vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
XMpre_dummy_p outp vdd vss vdd sg13_lv_pmos w=2u l=0.3u ng=1
XMpre_dummy_n outn vss vdd vss sg13_lv_nmos w=1u l=0.3u ng=1

.ends
