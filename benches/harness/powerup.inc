* Supply on from the start, with ph_p high and ph_z low for the first 2 ns, so the
* operating point starts from a reset detector latch and refreshed source gates, as
* after the first ph_p of a running chip. The startup bench does without this.
Vdd vdd 0 {vdd}
Vph_z_power_up ph_z_power_up 0 pwl(0 {-vdd} 2n {-vdd} 2.1n 0)
Vph_p_power_up ph_p_power_up 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
