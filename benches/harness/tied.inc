* Calibration logic idle at code 0: kit tie cells hold the stage's control pins low
Xtie_cal cal vdd 0 sg13g2_tielo
Xtie_a3 off_a3 vdd 0 sg13g2_tielo
Xtie_a2 off_a2 vdd 0 sg13g2_tielo
Xtie_a1 off_a1 vdd 0 sg13g2_tielo
Xtie_a0 off_a0 vdd 0 sg13g2_tielo
Xtie_b3 off_b3 vdd 0 sg13g2_tielo
Xtie_b2 off_b2 vdd 0 sg13g2_tielo
Xtie_b1 off_b1 vdd 0 sg13g2_tielo
Xtie_b0 off_b0 vdd 0 sg13g2_tielo
Xtie_half_a half_a vdd 0 sg13g2_tielo
Xtie_half_b half_b vdd 0 sg13g2_tielo
