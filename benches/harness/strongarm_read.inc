* StrongARM alone with the stage's read: supplies, vcmo, cal, ph_z and ph_c through kit
* buffers, and the SAR plates driven from node level (sarp - sarn in mV), which a
* deck drives. Included by the StrongARM block benches.


* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* vcmo reference
Vcm cm_src 0 0.6
Rcm cm_src vcmo 2k
Ccm vcmo 0 2p

* cal, ph_z and ph_c through kit buffers
Vcal cal_src 0 {vdd}
Vph_z ph_z_src 0 PULSE({vdd} 0 475n 0.1n 0.1n 430n 1u)
Vph_c ph_c_src 0 PULSE(0 {vdd} 920n 0.1n 0.1n 30n 1u)
Xbuf_cal cal cal_src vdd vss sg13g2_buf_2
Xbuf_z ph_z ph_z_src vdd vss sg13g2_buf_2
Xbuf_c ph_c ph_c_src vdd vss sg13g2_buf_2

Bplate_p plate_p 0 V = 0.6 + 0.5e-3*v(level)
Bplate_n plate_n 0 V = 0.6 - 0.5e-3*v(level)

* SAR plates: 250 fF each against the outputs held at vcmi
* The 100 kOhm settles each level long before ph_z and is slow against the 15 ns
* read, so the plates act as floating capacitors through the read and the decision.
Rplate_p plate_p sarp 100k
Rplate_n plate_n sarn 100k
Vout vout 0 0.6
XCsar_p sarp vout cap_cmim w=12.86u l=12.86u
XCsar_n sarn vout cap_cmim w=12.86u l=12.86u

Xdut sarp sarn vcmo ph_z ph_c cal cmp vdd vss strongarm
Ccmp cmp 0 5f
