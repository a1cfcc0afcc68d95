* StrongARM comparator for calibration, reads the SAR plates through cal-only switches
.subckt strongarm sarp sarn ph_c cal cmp vdd vss

* cal and strobe gating
XMcalin_n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcalin_p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
XMgate_na strobeb ph_c gate_mid vss sg13_lv_nmos w=1u l=0.13u
XMgate_nb gate_mid cal vss vss sg13_lv_nmos w=1u l=0.13u
XMgate_pa strobeb ph_c vdd vdd sg13_lv_pmos w=1u l=0.13u
XMgate_pb strobeb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
* strobe driver, sized for the tail and six reset gates
XMstrobe_n strobe strobeb vss vss sg13_lv_nmos w=2u l=0.13u
XMstrobe_p strobe strobeb vdd vdd sg13_lv_pmos w=4u l=0.13u

* input switches, closed only with cal
XMsw_pn gp cal sarp vss sg13_lv_nmos w=1u l=0.13u
XMsw_pp gp calb sarp vdd sg13_lv_pmos w=1u l=0.13u
XMsw_nn gn cal sarn vss sg13_lv_nmos w=1u l=0.13u
XMsw_np gn calb sarn vdd sg13_lv_pmos w=1u l=0.13u
* gates parked at vss while the comparator is unused
XMpark_p gp calb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpark_n gn calb vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail
XMtail tail strobe vss vss sg13_lv_nmos w=4u l=0.13u
* input pair, 30 um2 each for about 1 mV sigma across the pair
XMin_p side_p gp tail vss sg13_lv_nmos w=6u l=5u ng=2
XMin_n side_n gn tail vss sg13_lv_nmos w=6u l=5u ng=2
* cross-coupled NMOS
XMlat_np dec_p dec_n side_p vss sg13_lv_nmos w=2u l=0.13u
XMlat_nn dec_n dec_p side_n vss sg13_lv_nmos w=2u l=0.13u
* cross-coupled PMOS
XMlat_pp dec_p dec_n vdd vdd sg13_lv_pmos w=2u l=0.13u
XMlat_pn dec_n dec_p vdd vdd sg13_lv_pmos w=2u l=0.13u
* reset of every inner node while the strobe is low
XMrst_op dec_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrst_on dec_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrst_sp side_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrst_sn side_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* equal inverters on both decision nodes
* The latch below loads its inputs differently in each state, so it would bias the next
* decision toward the last one; these inverters see the same state on both sides.
XMbuf_pn set dec_p vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbuf_pp set dec_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMbuf_nn reset dec_n vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbuf_np reset dec_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* NOR set-reset latch, dec_p falls when sarp is above sarn
XMsr_a1 sr_a set vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsr_a2 hold_b cmp_int sr_a vdd sg13_lv_pmos w=1u l=0.13u
XMsr_a3 hold_b set vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsr_a4 hold_b cmp_int vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsr_b1 sr_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsr_b2 cmp_int hold_b sr_b vdd sg13_lv_pmos w=1u l=0.13u
XMsr_b3 cmp_int reset vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsr_b4 cmp_int hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* output buffer
XMout1_n cmp_b cmp_int vss vss sg13_lv_nmos w=0.5u l=0.13u
XMout1_p cmp_b cmp_int vdd vdd sg13_lv_pmos w=1u l=0.13u
XMout2_n cmp cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMout2_p cmp cmp_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
Cw_gp gp vss 2f
Cw_gn gn vss 2f
Cw_dp dec_p vss 1f
Cw_dn dec_n vss 1f
.ends strongarm
