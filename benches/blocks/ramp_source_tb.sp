Hilt-Ramp ramp_source testbench
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vcm vcm 0 0.6
Ibias vdd ibias 250n

* phases through kit buffers
Vph_p ph_p_src 0 PULSE(0 {vdd} 490n 100p 100p 30n 1000n)
Vph_t ph_t_src 0 PULSE(0 {vdd} 520n 100p 100p 380n 1000n)
Vph_z ph_z_src 0 PULSE({vdd} 0 475n 100p 100p 430n 1000n)
Vph_zb ph_zb_src 0 PULSE(0 {vdd} 475n 100p 100p 430n 1000n)
* The first two trips fall mid-range for the stop and hold figures. The third comes late so the slopes cover vdd/2 +/- 0.3 V.
Vtrip trip_src 0 PWL(0 0 720n 0 720.1n {vdd} 1490n {vdd} 1490.1n 0
+ 1720n 0 1720.1n {vdd} 2490n {vdd} 2490.1n 0 2860n 0 2860.1n {vdd})
Xbuf_p ph_p ph_p_src vdrv 0 sg13g2_buf_1
Xbuf_t ph_t ph_t_src vdrv 0 sg13g2_buf_1
Xbuf_z ph_z ph_z_src vdrv 0 sg13g2_buf_1
Xbuf_zb ph_zb ph_zb_src vdrv 0 sg13g2_buf_1
Xbuf_trip trip trip_src vdrv 0 sg13g2_buf_1

* block under test
Xdut ibias outp outn ph_p ph_t trip vbn vdd 0 ramp_source

* zcd tail on vbn, on from ph_p until the trip
Xtail_on tail_on trip vdrv 0 sg13g2_inv_1
XMtail tail vbn 0 0 sg13_lv_nmos w=96u l=1u ng=48
XMtail_switch tail tail_on tail_supply 0 sg13_lv_nmos w=4u l=0.13u
Vtail tail_supply 0 0.3

* output loads, 330 fF each, held at vcm during ph_z
Vmeas_p outp load_p 0
Vmeas_n load_n outn 0
XCload_p load_p vcm cap_cmim w=14.8u l=14.8u
XCload_n load_n vcm cap_cmim w=14.8u l=14.8u
XMz_pn load_p ph_z vcm 0 sg13_lv_nmos w=1u l=0.13u
XMz_pp load_p ph_zb vcm vdrv sg13_lv_pmos w=1u l=0.13u
XMz_nn load_n ph_z vcm 0 sg13_lv_nmos w=1u l=0.13u
XMz_np load_n ph_zb vcm vdrv sg13_lv_pmos w=1u l=0.13u

.control
set num_threads=1
save v(outp) v(outn) v(trip) v(vdd) v(vbn) i(Vmeas_p) i(Vmeas_n) i(Vdd)
tran 0.1n 3000n 0 0.5n
echo "conversions = 3"

* levels about vdd/2
meas tran vsup find v(vdd) at=10n
let half = vsup/2
let top = half + 0.3
let top_in = half + 0.2
let mid_hi = half + 0.05
let mid_lo = half - 0.05
let bottom_in = half - 0.2
let bottom = half - 0.3

* currents where outp meets outn, third conversion
meas tran tmid when v(outp)=v(outn) td=2520n cross=1
meas tran ip find i(Vmeas_p) at=tmid
meas tran in find i(Vmeas_n) at=tmid
let ip_ua = ip*1e6
let in_ua = in*1e6
let ratio_err_pct = 200*(ip-in)/(ip+in)
echo "ip_ua = $&ip_ua"
echo "in_ua = $&in_ua"
echo "ratio_err_pct = $&ratio_err_pct"

* outp slopes, rising
meas tran tp1 when v(outp)=$&bottom td=2520n rise=1
meas tran tp2 when v(outp)=$&bottom_in td=2520n rise=1
meas tran tp3 when v(outp)=$&mid_lo td=2520n rise=1
meas tran tp4 when v(outp)=$&mid_hi td=2520n rise=1
meas tran tp5 when v(outp)=$&top_in td=2520n rise=1
meas tran tp6 when v(outp)=$&top td=2520n rise=1
let slope_p_lo = 0.1/(tp2-tp1)
let slope_p_mid = 0.1/(tp4-tp3)
let slope_p_hi = 0.1/(tp6-tp5)

* outn slopes, falling
meas tran tn1 when v(outn)=$&top td=2520n fall=1
meas tran tn2 when v(outn)=$&top_in td=2520n fall=1
meas tran tn3 when v(outn)=$&mid_hi td=2520n fall=1
meas tran tn4 when v(outn)=$&mid_lo td=2520n fall=1
meas tran tn5 when v(outn)=$&bottom_in td=2520n fall=1
meas tran tn6 when v(outn)=$&bottom td=2520n fall=1
let slope_n_hi = 0.1/(tn2-tn1)
let slope_n_mid = 0.1/(tn4-tn3)
let slope_n_lo = 0.1/(tn6-tn5)

* slope change at the range ends
let slope_p = slope_p_mid*1e-6
let slope_n = slope_n_mid*1e-6
let change_p_lo = 100*(slope_p_lo/slope_p_mid-1)
let change_p_hi = 100*(slope_p_hi/slope_p_mid-1)
let change_n_lo = 100*(slope_n_lo/slope_n_mid-1)
let change_n_hi = 100*(slope_n_hi/slope_n_mid-1)
let changes = vector(4)
let changes[0] = abs(change_p_lo)
let changes[1] = abs(change_p_hi)
let changes[2] = abs(change_n_lo)
let changes[3] = abs(change_n_hi)
let slope_change_pct = vecmax(changes)
echo "slope_p = $&slope_p"
echo "slope_n = $&slope_n"
echo "change_p_lo = $&change_p_lo"
echo "change_p_hi = $&change_p_hi"
echo "change_n_lo = $&change_n_lo"
echo "change_n_hi = $&change_n_hi"
echo "slope_change_pct = $&slope_change_pct"

* common mode at the crossing, second conversion
meas tran tcross when v(outp)=v(outn) td=1520n cross=1
meas tran vp_cross find v(outp) at=tcross
meas tran vn_cross find v(outn) at=tcross
let cm_mv = 1000*((vp_cross+vn_cross)/2-half)
echo "cm_mv = $&cm_mv"

* stop after the second trip
meas tran ttrip when v(trip)=$&half td=1520n rise=1
let threshold_p = 0.01*ip
let threshold_n = 0.01*in
let window_end = ttrip + 50n
meas tran tstop_p when i(Vmeas_p)=$&threshold_p fall=last from=$&ttrip to=$&window_end
meas tran tstop_n when i(Vmeas_n)=$&threshold_n fall=last from=$&ttrip to=$&window_end
let stop_p_ns = (tstop_p-ttrip)*1e9
let stop_n_ns = (tstop_n-ttrip)*1e9
let stop_ns = stop_p_ns
if stop_n_ns > stop_p_ns
  let stop_ns = stop_n_ns
end
echo "stop_p_ns = $&stop_p_ns"
echo "stop_n_ns = $&stop_n_ns"
echo "stop_ns = $&stop_ns"

* drift over the next 100 ns
let hold_start = ttrip + 2n
let hold_end = hold_start + 100n
meas tran vp1 find v(outp) at=$&hold_start
meas tran vp2 find v(outp) at=$&hold_end
meas tran vn1 find v(outn) at=$&hold_start
meas tran vn2 find v(outn) at=$&hold_end
let droop_p_mv = 1000*(vp2-vp1)
let droop_n_mv = 1000*(vn2-vn1)
let droop_mv = abs(droop_p_mv)
if abs(droop_n_mv) > droop_mv
  let droop_mv = abs(droop_n_mv)
end
echo "droop_p_mv = $&droop_p_mv"
echo "droop_n_mv = $&droop_n_mv"
echo "droop_mv = $&droop_mv"

* idle supply current, ibias included
meas tran isup avg i(Vdd) from=2100n to=2450n
let static_ua = -isup*1e6
echo "static_ua = $&static_ua"

* vbn level and its kick from the tail
meas tran vbn_v find v(vbn) at=2450n
meas tran vbn_max max v(vbn) from=2000n to=3000n
meas tran vbn_min min v(vbn) from=2000n to=3000n
let vbn_kick_mv = 1000*(vbn_max-vbn_min)
echo "vbn_v = $&vbn_v"
echo "vbn_kick_mv = $&vbn_kick_mv"
.endc
.end
