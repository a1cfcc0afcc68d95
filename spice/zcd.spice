* zcd: differential zero-crossing detector with offset banks and trip latch
.subckt zcd xp xn vbn ph_p ph_t off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0 half_a half_b trip tripb vdd vss

* switched tail, 48 units of the vbn diode
* It runs above 12 uA, because its drain sits near 0.27 V against 0.22 V on the
* diode and the L=1u units have strong DIBL. The tail switch follows the gate hold.
Xtail tail tail_gate vss vss sg13_lv_nmos w=2u l=1u m=48

* tail gate held through the ramp
* Turning the tail on kicks vbn, which then recovers over about 200 ns, so a ramp
* that crosses late saw a different tail current, and so a different threshold,
* from one that crosses early. The gate follows vbn while ph_t is low and is held
* on its own capacitor through ph_t, so the tail current is the same at every trip.
Xtail_hold_n tail_gate hold_on vbn vss sg13_lv_nmos w=0.5u l=0.13u
Xtail_hold_p tail_gate hold_off vbn vdd sg13_lv_pmos w=1u l=0.13u
Xtail_hold_cap tail_gate vss cap_cmim w=10u l=10u
Xhold_off_n hold_off hold_on vss vss sg13_lv_nmos w=0.5u l=0.13u
Xhold_off_p hold_off hold_on vdd vdd sg13_lv_pmos w=1u l=0.13u
Xhold_on_n hold_on ph_t vss vss sg13_lv_nmos w=0.5u l=0.13u
Xhold_on_p hold_on ph_t vdd vdd sg13_lv_pmos w=1u l=0.13u
Xtail_switch source enable tail vss sg13_lv_nmos w=4u l=0.13u ng=2

* input pair
* 15 um^2 each, 4 sigma about 6 mV on xp - xn
Xpair_a mirror xn source vss sg13_lv_nmos w=15u l=1u ng=6
Xpair_b preamp xp source vss sg13_lv_nmos w=15u l=1u ng=6

* pair parked off while the tail is off
* The top plates lock at 230 ns and 470 ns with the pair's gates on them. A floating
* tail node or drain would drift between the two instants and leave a differential
* charge that depends on the last conversion, so all three are held at vdd.
Xpark_source source enable vdd vdd sg13_lv_pmos w=1u l=0.13u
Xpark_mirror mirror enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xpark_preamp preamp enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* mirror load, 0.3u fingers, 1 mV step per finger
* Side b mixes mirror and diode fingers to hold the preamp gain near 10, because
* with a bare mirror the output slews from vdd and the delay grows with 1/sqrt(rate).
Xload_a mirror mirror vdd vdd sg13_lv_pmos w=11.1u l=1u ng=37
Xload_b preamp mirror vdd vdd sg13_lv_pmos w=10.2u l=1u ng=34
Xdiode_b preamp preamp vdd vdd sg13_lv_pmos w=0.9u l=1u ng=3

* built-in centre on side a
* Sized to follow the overshoot of the drawn detector, whose wiring nearly doubles its
* delay (11.4 ns against 6.8 ns at tt). Ten 0.3u fingers put the threshold 8.9 mV low
* on the schematic, and the drawn detector's threshold sits 5.3 to 6.3 mV higher over the
* corners, so the fingers are 0.49u, about 14.5 mV. Without it the untrimmed offset at
* ss_cold reached the end of the banks' span.
Xcentre mirror mirror vdd vdd sg13_lv_pmos w=4.9u l=1u ng=10

* bank a, lowers the threshold
* 0.4u fingers because side a carries the centre. The drawn detector reads a smaller
* step than the schematic (0.92 against 0.98 mV at tt), so the fingers are sized on
* the extracted block.
Xbank_a3 mirror mirror bank_a3 vdd sg13_lv_pmos w=3.2u l=1u ng=8
Xbank_a2 mirror mirror bank_a2 vdd sg13_lv_pmos w=1.6u l=1u ng=4
Xbank_a1 mirror mirror bank_a1 vdd sg13_lv_pmos w=0.8u l=1u ng=2
Xbank_a0 mirror mirror bank_a0 vdd sg13_lv_pmos w=0.4u l=1u ng=1
* half_a is on during bank b's trials, so it is sized to half of bank b's step, not
* bank a's. At l = 2 um it read 0.64 of bank b's step at tt (logic bench block decks),
* which moved every bank b midpoint by 0.14 LSB.
Xhalf_a mirror mirror bank_ah vdd sg13_lv_pmos w=0.4u l=2.6u ng=1
Xswitch_a3 bank_a3 select_a3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
Xswitch_a2 bank_a2 select_a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xswitch_a1 bank_a1 select_a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xswitch_a0 bank_a0 select_a0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xswitch_ah bank_ah select_ah vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* bank b, raises the threshold
* 0.3u fingers as in load_b, and the step set by the length. The step follows n kT/q
* of the pair and grows 1.5 times from -20 to 85 C, so it is centred in its window.
* Wider fingers than the load's look flatter from ss_cold to ff_hot only because the
* width effect moves with the process corner, and they spread the crossed corners.
Xbank_b3 preamp mirror bank_b3 vdd sg13_lv_pmos w=2.4u l=1.3u ng=8
Xbank_b2 preamp mirror bank_b2 vdd sg13_lv_pmos w=1.2u l=1.3u ng=4
Xbank_b1 preamp mirror bank_b1 vdd sg13_lv_pmos w=0.6u l=1.3u ng=2
Xbank_b0 preamp mirror bank_b0 vdd sg13_lv_pmos w=0.3u l=1.3u ng=1
Xhalf_b preamp mirror bank_bh vdd sg13_lv_pmos w=0.3u l=2.6u ng=1
Xswitch_b3 bank_b3 select_b3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
Xswitch_b2 bank_b2 select_b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xswitch_b1 bank_b1 select_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xswitch_b0 bank_b0 select_b0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
Xswitch_bh bank_bh select_bh vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* bank select inverters
Xsel_a3_n select_a3 off_a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_a3_p select_a3 off_a3 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_a2_n select_a2 off_a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_a2_p select_a2 off_a2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_a1_n select_a1 off_a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_a1_p select_a1 off_a1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_a0_n select_a0 off_a0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_a0_p select_a0 off_a0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_ah_n select_ah half_a vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_ah_p select_ah half_a vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_b3_n select_b3 off_b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_b3_p select_b3 off_b3 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_b2_n select_b2 off_b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_b2_p select_b2 off_b2 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_b1_n select_b1 off_b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_b1_p select_b1 off_b1 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_b0_n select_b0 off_b0 vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_b0_p select_b0 off_b0 vdd vdd sg13_lv_pmos w=1u l=0.13u
Xsel_bh_n select_bh half_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xsel_bh_p select_bh half_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* threshold stage
* The sense node flips where the preamp output passes the mirror gate, which is
* the balance point for any bank setting.
Xdetect sense preamp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
Xreference refd mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
* 4 um^2, under 0.3 mV on the input
Xref_diode refd refd vss vss sg13_lv_nmos w=2u l=2u ng=2
Xref_mirror sense refd vss vss sg13_lv_nmos w=2u l=2u ng=2

* detect buffer
Xdetb_n detect_b sense vss vss sg13_lv_nmos w=0.5u l=0.13u
Xdetb_p detect_b sense vdd vdd sg13_lv_pmos w=1u l=0.13u
Xdet_n detect detect_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xdet_p detect detect_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* phase decode
Xphpb_n ph_pb ph_p vss vss sg13_lv_nmos w=0.5u l=0.13u
Xphpb_p ph_pb ph_p vdd vdd sg13_lv_pmos w=1u l=0.13u
Xidle_n1 idle ph_p vss vss sg13_lv_nmos w=0.5u l=0.13u
Xidle_n2 idle ph_t vss vss sg13_lv_nmos w=0.5u l=0.13u
Xidle_p1 idle_mid ph_p vdd vdd sg13_lv_pmos w=1u l=0.13u
Xidle_p2 idle ph_t idle_mid vdd sg13_lv_pmos w=1u l=0.13u

* tail enable, (ph_p or ph_t) and not latched
Xen_n1 enable idle vss vss sg13_lv_nmos w=0.5u l=0.13u
Xen_n2 enable latch vss vss sg13_lv_nmos w=0.5u l=0.13u
Xen_p1 enable_mid idle vdd vdd sg13_lv_pmos w=1u l=0.13u
Xen_p2 enable latch enable_mid vdd sg13_lv_pmos w=1u l=0.13u

* force arming
* The arm latch is set only through ph_t itself and force is gated by ph_t
* directly, so the ph_p fall and ph_t rise at the same edge cannot force a trip.
Xarm_n1 armed_b ph_pb arm_mid vss sg13_lv_nmos w=0.5u l=0.13u
Xarm_n2 arm_mid ph_t vss vss sg13_lv_nmos w=0.5u l=0.13u
Xarm_n3 arm_mid armed vss vss sg13_lv_nmos w=0.5u l=0.13u
Xarm_p1 armed_b ph_pb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xarm_p2 armed_b ph_t arm_top vdd sg13_lv_pmos w=1u l=0.13u
Xarm_p3 arm_top armed vdd vdd sg13_lv_pmos w=1u l=0.13u
Xarmed_n armed armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xarmed_p armed armed_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xforce_n1 force armed_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xforce_n2 force ph_t vss vss sg13_lv_nmos w=0.5u l=0.13u
Xforce_p1 force_mid armed_b vdd vdd sg13_lv_pmos w=1u l=0.13u
Xforce_p2 force ph_t force_mid vdd sg13_lv_pmos w=1u l=0.13u

* trip latch, reset by ph_p
Xlat_n1 latch_b ph_pb lat_mid vss sg13_lv_nmos w=0.5u l=0.13u
Xlat_n2 lat_mid detect vss vss sg13_lv_nmos w=0.5u l=0.13u
Xlat_n3 lat_mid force vss vss sg13_lv_nmos w=0.5u l=0.13u
Xlat_n4 lat_mid latch vss vss sg13_lv_nmos w=0.5u l=0.13u
Xlat_p1 latch_b ph_pb vdd vdd sg13_lv_pmos w=1u l=0.13u
Xlat_p2 latch_b detect lat_top1 vdd sg13_lv_pmos w=1.5u l=0.13u
Xlat_p3 lat_top1 force lat_top2 vdd sg13_lv_pmos w=1.5u l=0.13u
Xlat_p4 lat_top2 latch vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Xlatch_n latch latch_b vss vss sg13_lv_nmos w=0.5u l=0.13u
Xlatch_p latch latch_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* output drivers, 20 fF each
Xtrip_n trip latch_b vss vss sg13_lv_nmos w=1u l=0.13u
Xtrip_p trip latch_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
Xtripb_n tripb latch vss vss sg13_lv_nmos w=1u l=0.13u
Xtripb_p tripb latch vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

.ends zcd
