* output sampling switch with delayed opening
.subckt out_switch sarp sarn vcmo ph_p trip vdd vss

* hold switches to vcmo
* carry only the common-mode current, open first
* pMOS only. After ph_z a clipped pixel leaves one plate at or just below ground, where an
* off nMOS sits at zero gate-source voltage and leaks tens of nA at ff_hot. At ss_cold an
* nMOS passing vcmo carries under 1% of the current anyway.
* The pMOS are 0.26 um long. After ph_z a plate can sit 0.12 V under vdd, and at 85 C
* a minimum-length pMOS leaks six times more per um there and conducts less at ss_cold.
XMhold_pp sarp main_b vcmo vdd sg13_lv_pmos w=4u l=0.26u ng=2
XMhold_np sarn main_b vcmo vdd sg13_lv_pmos w=4u l=0.26u ng=2

* joining switch
* It opens last, so whatever the hold switches inject is shared before sarp and sarn float.
* Two mirrored halves give sarp and sarn the same diffusion, because one even-finger
* device puts more of it on its source side.
* pMOS only, as the hold switches. It carries the join alone at ss_cold as before: 2.5 mV
* drop, 0.63 ns into 250 fF, 5.6 of them before it opens.
* Halved from 6 and 4 um, because every plate diffusion comes off the share the SAR keeps
* (0.903 to 0.925 at tt with the layout extracted).
* 0.26 um pMOS as in the hold switches. Longer ones leak still less for the same
* conductance, but their channel charge lifts the plates' common mode at the opening,
* which brings the high plate nearer vdd and gives the gain back.
XMjoin_p1 sarp join_b sarn vdd sg13_lv_pmos w=3u l=0.26u ng=4
XMjoin_p2 sarn join_b sarp vdd sg13_lv_pmos w=3u l=0.26u ng=4

* trip delay
* Only the rising trip is slowed, by the long pull-down into 25 fF, for at least five
* time constants of the switch. It must stay under about 4 ns at ss_cold, because a trip
* forced at the end of ph_t has to be held before ph_z pulls the outputs at 905 ns.
XMd1p slow trip vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd1n slow trip vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XCdelay slow vss cap_cmim w=4.05u l=4.05u
XMd2n trip_d slow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd2p trip_d slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMd3n keep trip_d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMd3p keep trip_d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* main_b = not (ph_p or keep)
XMm1n main_b ph_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMm2n main_b keep vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMm1p main_m ph_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMm2p main_b keep main_m vdd sg13_lv_pmos w=2u l=0.13u ng=1

* join_b lags main_b by two slow inverters, about 0.9 ns
XMk1n keep_b keep vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XMk1p keep_b keep vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1
XMk2n keep_late keep_b vss vss sg13_lv_nmos w=0.3u l=1u ng=1
XMk2p keep_late keep_b vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1

* join_b = not (ph_p or keep_late)
XMj1n join_b ph_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMj2n join_b keep_late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMj1p join_m ph_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMj2p join_b keep_late join_m vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends out_switch
