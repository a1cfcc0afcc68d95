* zcd alone as in the stage: supplies, tail bias as made in ramp_source, trip loads
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* The tail's turn-on kicks vbn, and the threshold follows what the tail gate holds, so vbn
* has ramp_source's own decoupling and the stage's wiring here, not a stiff capacitor.
Ibias vdd vbn 250n
Xbias vbn vbn vss vss sg13_lv_nmos w=2u l=1u
XCvbn vbn vss cap_cmim w=10u l=10u
Cw_vbn vbn 0 5f

* Each x node hangs on 450 fF from its drive, so kickback from the pair stays on x
* as it would in the stage. The 100 MOhm sets the level against gate leakage.
Cx_p drive_p xp 450f
Cx_n drive_n xn 450f
Rx_p drive_p xp 100Meg
Rx_n drive_n xn 100Meg

Xdut xp xn vbn ph_p ph_t off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0 half_a half_b
+ trip tripb vdd vss zcd
* the stage's trip net: ramp_source, out_switch and 5 fF of wiring
Ctrip trip 0 20f
Ctripb tripb 0 20f
