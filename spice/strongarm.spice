* StrongARM comparator for calibration, reads the SAR plates through cal-only switches
.subckt strongarm sarp sarn vcmo ph_z ph_c cal cmp vdd vss

* cal and strobe gating
XMcalin_n calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcalin_p calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
XMgate_na strobeb ph_c gate_mid vss sg13_lv_nmos w=1u l=0.13u
XMgate_nb gate_mid cal vss vss sg13_lv_nmos w=1u l=0.13u
XMgate_pa strobeb ph_c vdd vdd sg13_lv_pmos w=1u l=0.13u
XMgate_pb strobeb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
* two more stages so the input switches open before the strobe
XMlate1_n late1 strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlate1_p late1 strobeb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlate2_n late2 late1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlate2_p late2 late1 vdd vdd sg13_lv_pmos w=1u l=0.13u
* strobe driver, sized for the tail and six reset gates
XMstrobe_n strobe late2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XMstrobe_p strobe late2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* input switches closed from ph_z to ph_c, with cal
* The SAR plates are read only once ph_z has returned the outputs to vcmi. Joined to
* them from the start of the conversion, the pair's gates loaded the plates through the
* hold and the calibration nulled an offset about 1 mV (input-referred) away from that
* of a conversion. The gates are held on their own capacitance while the latch decides,
* because the latch's kickback settling through two mismatched switch resistances gave
* about 10 mV of offset.
XMzb_n zb ph_z vss vss sg13_lv_nmos w=0.5u l=0.13u
XMzb_p zb ph_z vdd vdd sg13_lv_pmos w=1u l=0.13u
XMtrack_n1 track ph_c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtrack_n2 track calb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtrack_n3 track zb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtrack_p1 track_mid calb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XMtrack_p2 track_mid2 ph_c track_mid vdd sg13_lv_pmos w=1.5u l=0.13u
XMtrack_p3 track zb track_mid2 vdd sg13_lv_pmos w=1.5u l=0.13u
XMtrackb_n trackb track vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtrackb_p trackb track vdd vdd sg13_lv_pmos w=1u l=0.13u

* pMOS only, for the same reason as the output switch: after a clipped pixel an off nMOS
* here leaked about 6 nA at ff_hot into a plate left at ground.
XMsw_pp gp trackb sarp vdd sg13_lv_pmos w=1u l=0.13u
XMsw_np gn trackb sarn vdd sg13_lv_pmos w=1u l=0.13u

* gates parked at vcmo outside the read and the decision
* Parked near the plates' own level, the gates take almost no common-mode charge from
* them when the read starts, so their mismatch adds no offset.
XMpark_n1 park track vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpark_n2 park ph_c vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpark_p1 park_mid track vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpark_p2 park ph_c park_mid vdd sg13_lv_pmos w=1u l=0.13u
XMparkb_n park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u
XMparkb_p park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpark_pn gp park vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XMpark_pp gp park_b vcmo vdd sg13_lv_pmos w=1u l=0.13u
XMpark_nn gn park vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XMpark_np gn park_b vcmo vdd sg13_lv_pmos w=1u l=0.13u

* tail
XMtail tail strobe vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* input pair, 20 um2 each
* Its gates share the plates' charge when the read starts, so a larger pair loses in
* that sharing what it gains in matching (at 80 um2 one sample went from -4.4 to
* -5.9 mV); at 20 um2 the gate is near the best size for the 250 fF plates.
XMin_p side_p gp tail vss sg13_lv_nmos w=20u l=1u ng=4
XMin_n side_n gn tail vss sg13_lv_nmos w=20u l=1u ng=4
* cross-coupled pairs, 9.6 um2 each
* The latch's mismatch dominated the offset at 1.2 um2 (2.3 mV sigma on the plates over
* twelve samples, up to -4.4 mV, 1.3 mV input-referred); four times the area halved
* every sample. At eight times the area (this size) ten samples at tt gave 1.05 mV
* sigma, where the input pair's own share is about as large as the latch's.
* L = 0.6 um keeps the decision within 14 ns of the strobe at ss_cold.
XMlat_np dec_p dec_n side_p vss sg13_lv_nmos w=16u l=0.6u ng=4
XMlat_nn dec_n dec_p side_n vss sg13_lv_nmos w=16u l=0.6u ng=4
XMlat_pp dec_p dec_n vdd vdd sg13_lv_pmos w=16u l=0.6u ng=4
XMlat_pn dec_n dec_p vdd vdd sg13_lv_pmos w=16u l=0.6u ng=4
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
