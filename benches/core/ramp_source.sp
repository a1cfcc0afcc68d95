ramp_source block: ramp slope at the range ends against mid-range, second of two conversions

.option method=gear reltol=1e-4

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias 250n

* Phases through kit buffers. ph_p is also high for the first 2 ns, so the operating point
* starts from refreshed source gates. The trip comes after both outputs have left the range
* and falls with the next ph_p, as the detector's latch does.
Vph_p p_src p_power_up PULSE(0 {vdd} 490n 0.1n 0.1n 30n 1u)
Vph_p_power_up p_power_up 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
Vph_t t_src 0 PULSE(0 {vdd} 520n 0.1n 0.1n 380n 1u)
Vtrip trip_src 0 PULSE(0 {vdd} 870n 0.1n 0.1n 620n 1u)
Xbuf_p ph_p p_src vdd 0 sg13g2_buf_2
Xbuf_t ph_t t_src vdd 0 sg13g2_buf_2
Xbuf_trip trip trip_src vdd 0 sg13g2_buf_2

Xdut ibias outp outn ph_p ph_t trip vbn vdd 0 ramp_source

* output loads, 360 fF each, with the current into each one measured
Vload_p outp load_p 0
Vload_n load_n outn 0
XCload_p load_p 0 cap_cmim w=15.45u l=15.45u
XCload_n load_n 0 cap_cmim w=15.45u l=15.45u

.control
set num_threads=1
save v(vdd) v(outp) v(outn) i(Vload_p) i(Vload_n)
tran 0.1n 1900n 0 1n

* levels about vdd/2
meas tran supply find v(vdd) at=10n
let half = supply/2
let bottom = half - 0.3
let bottom_in = half - 0.2
let mid_lo = half - 0.05
let mid_hi = half + 0.05
let top_in = half + 0.2
let top = half + 0.3

* outp rising, second conversion
meas tran tp1 when v(outp)=$&bottom rise=1 td=1520n
meas tran tp2 when v(outp)=$&bottom_in rise=1 td=1520n
meas tran tp3 when v(outp)=$&mid_lo rise=1 td=1520n
meas tran tp4 when v(outp)=$&mid_hi rise=1 td=1520n
meas tran tp5 when v(outp)=$&top_in rise=1 td=1520n
meas tran tp6 when v(outp)=$&top rise=1 td=1520n

* outn falling
meas tran tn1 when v(outn)=$&top fall=1 td=1520n
meas tran tn2 when v(outn)=$&top_in fall=1 td=1520n
meas tran tn3 when v(outn)=$&mid_hi fall=1 td=1520n
meas tran tn4 when v(outn)=$&mid_lo fall=1 td=1520n
meas tran tn5 when v(outn)=$&bottom_in fall=1 td=1520n
meas tran tn6 when v(outn)=$&bottom fall=1 td=1520n

* slopes in V/us over 100 mV windows centred on vdd/2 and vdd/2 +/- 0.25 V
let slope_p_lo = 0.1e-6/(tp2 - tp1)
let slope_p_mid = 0.1e-6/(tp4 - tp3)
let slope_p_hi = 0.1e-6/(tp6 - tp5)
let slope_n_hi = 0.1e-6/(tn2 - tn1)
let slope_n_mid = 0.1e-6/(tn4 - tn3)
let slope_n_lo = 0.1e-6/(tn6 - tn5)

let change_p_lo = 100*(slope_p_lo/slope_p_mid - 1)
let change_p_hi = 100*(slope_p_hi/slope_p_mid - 1)
let change_n_lo = 100*(slope_n_lo/slope_n_mid - 1)
let change_n_hi = 100*(slope_n_hi/slope_n_mid - 1)
let changes = vector(4)
let changes[0] = abs(change_p_lo)
let changes[1] = abs(change_p_hi)
let changes[2] = abs(change_n_lo)
let changes[3] = abs(change_n_hi)
let slope_change_pct = vecmax(changes)

* load currents at mid-range (C dV/dt of the 360 fF)
let t_mid_p = (tp3 + tp4)/2
let t_mid_n = (tn3 + tn4)/2
meas tran ip find i(Vload_p) at=$&t_mid_p
meas tran in find i(Vload_n) at=$&t_mid_n
let ip_ua = 1e6*ip
let in_ua = 1e6*in

echo "slope_p_mid = $&slope_p_mid"
echo "slope_n_mid = $&slope_n_mid"
echo "ip_ua = $&ip_ua"
echo "in_ua = $&in_ua"
echo "change_p_lo = $&change_p_lo"
echo "change_p_hi = $&change_p_hi"
echo "change_n_lo = $&change_n_lo"
echo "change_n_hi = $&change_n_hi"
echo "slope_change_pct = $&slope_change_pct"
echo "conversions = 2"
shell sh $ROOT/benches/harness/cputime.sh
.endc

.end
