* Hilt-Ramp stage, one column
.subckt hilt_ramp col vcmi vcmo ibias outp outn sarp sarn
+ ph_z ph_r ph_rd ph_s ph_sd ph_p ph_t ph_c cal
+ off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0 half_a half_b cmp vdd vss

Xsampler col vcmi xp xn outp outn cal ph_z ph_r ph_rd ph_s ph_sd ph_t tripb ph_t_zcd vdd vss cds_sampler
Xramp ibias outp outn ph_p ph_t trip vbn vdd vss ramp_source
Xzcd xp xn vbn ph_p ph_t_zcd off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0
+ half_a half_b trip tripb vdd vss zcd
Xout sarp sarn vcmo ph_p trip vdd vss out_switch
Xcmp sarp sarn vcmo ph_z ph_c cal cmp vdd vss strongarm

* estimated wiring between the blocks
* xp and xn run about 40 um from the array to the pair
Cw_xp xp vss 3f
Cw_xn xn vss 3f
Cw_outp outp vss 4f
Cw_outn outn vss 4f
Cw_trip trip vss 5f
Cw_vbn vbn vss 5f
.ends hilt_ramp
