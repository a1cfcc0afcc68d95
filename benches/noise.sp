Hilt-Ramp noise estimate from .noise and kT/C
.param vrst=0.65

Vdd vdd 0 {vdd}
Vcm cm 0 0.6
Vcol colsrc 0 {vrst}
Vhigh high 0 {vdd}
Vlow low 0 0
Vbias_src bias_top 0 {vdd}

* The detector is held in its reset with the tail on (ph_p high), the state it has
* through the ramp until the trip, so its operating point is the crossing's.

* virtual-ground capacitance: the array's copy with the top plates open, every
* bottom plate and output held, and the detector's pair on xp and xn
Xcx_sampler colsrc cm xp_cx xn_cx cm cm low high low high low high low high t_zcd_cx vdd 0 cds_sampler
Xcx_zcd xp_cx xn_cx vbn_cx high low low low low low low low low low low low trip_cx tripb_cx vdd 0 zcd
Xcx_ramp ibias_cx out_cx1 out_cx2 high low low vbn_cx vdd 0 ramp_source
Icx_bias bias_top ibias_cx 250n
Rcx_p xp_cx cm 1T noisy=0
Rcx_n xn_cx cm 1T noisy=0
Icx_p 0 xp_cx dc 0 ac 1
Icx_n xn_cx 0 dc 0 ac 1

* one unit capacitor of the array, for C1 and C2 at this corner
Xunit unit 0 cap_cmim w=7.07u l=7.07u
Vunit unit_src 0 dc 0 ac 1
Runit unit_src unit 1 noisy=0

* preamplifier noise, referred to xp - xn
Xpre_zcd xp_pre cm vbn_pre high low low low low low low low low low low low trip_pre tripb_pre vdd 0 zcd
Xpre_ramp ibias_pre out_pre1 out_pre2 high low low vbn_pre vdd 0 ramp_source
Ipre_bias bias_top ibias_pre 250n
Vxp xp_pre 0 dc 0.6 ac 1

* detector delay: the static threshold from a slow ramp of xp - xn (0.058 mV/ns, where
* a 6 ns delay adds 0.35 mV), then the delay at the stage's rate (1.17 mV/ns)
Xtd1_zcd xp_1 xn_1 vbn_td ph_p ph_t low low low low low low low low low low trip_1 tripb_1 vdd 0 zcd
Xtd2_zcd xp_2 xn_2 vbn_td ph_p ph_t low low low low low low low low low low trip_2 tripb_2 vdd 0 zcd
* its ramp sources run into outputs held at 0.6 V, for their current
Xtd_ramp ibias_td out_td1 out_td2 ph_p ph_t low vbn_td vdd 0 ramp_source
Vsense_p out_td1 cm 0
Vsense_n cm out_td2 0
Itd_bias bias_top ibias_td 250n
Vph_p ph_p_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vph_t ph_t_src 0 pwl(0 0 100n 0 100.1n {vdd})
Xbuf_p ph_p ph_p_src vdd 0 sg13g2_buf_1
Xbuf_t ph_t ph_t_src vdd 0 sg13g2_buf_1
Vd1p xp_1 0 pwl(0 0.5 100n 0.5 400n 0.675)
Vd1n xn_1 0 pwl(0 0.7 100n 0.7 400n 0.525)
Vd2p xp_2 0 pwl(0 0.585 100n 0.585 700n 0.6025)
Vd2n xn_2 0 pwl(0 0.615 100n 0.615 700n 0.5975)

.control
set num_threads=1
save trip_1 trip_2 vsense_p#branch vsense_n#branch xp_cx unit unit_src
tran 0.1n 700n 0 0.5n
meas tran trip_1_at when v(trip_1)=0.6 rise=1 td=100n
meas tran trip_2_at when v(trip_2)=0.6 rise=1 td=100n
let rate_1 = 0.35 / 300n
let rate_2 = 0.035 / 600n
let threshold = -0.03 + rate_2 * (trip_2_at - 100n)
let td = trip_1_at - (100n + (threshold + 0.2) / rate_1)
let td_ns = 1e9 * td
let threshold_mv = 1000 * threshold
echo "threshold_mv = $&threshold_mv"
echo "td_ns = $&td_ns"
set td_s = "$&td"
meas tran ramp_p avg vsense_p#branch from=250n to=350n
meas tran ramp_n avg vsense_n#branch from=250n to=350n
let ramp_p_ua = 1e6 * ramp_p
let ramp_n_ua = 1e6 * ramp_n
echo "ramp_p_ua = $&ramp_p_ua"
echo "ramp_n_ua = $&ramp_n_ua"

op
ac lin 1 1meg 1meg
let cx_f = 1 / (2 * pi * 1e6 * mag(v(xp_cx)))
let unit_f = 1 / (2 * pi * 1e6 * mag(v(unit) / (v(unit_src) - v(unit))))
let cx_ff = 1e15 * cx_f
let unit_ff = 1e15 * unit_f
echo "cx_ff = $&cx_ff"
echo "unit_ff = $&unit_ff"

let fstop = 1 / (2 * $td_s)
let fstop_mhz = 1e-6 * fstop
echo "fstop_mhz = $&fstop_mhz"
delete all
noise v(xpre_zcd.preamp) vxp dec 20 1e3 $&fstop
setplot noise2
let preamp_in_uv = 1e6 * inoise_total
echo "preamp_in_uv = $&preamp_in_uv"

echo "conversions = 0"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
