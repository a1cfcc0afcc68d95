out_switch testbench: delay, drop and charge injection on the SAR capacitors

.option method=gear reltol=1e-4

* ramps of 3.5 V/us on each output, stopped at the trip
.param slope=3.5e6
.param trip1=760n trip2=1620n
.param stop1={trip1+0.5n} stop2={trip2+0.5n}
.param rise1={slope*(stop1-520n)} rise2={slope*(stop2-1520n)}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* vcmo reference
Vcm cm_src 0 0.6
Rcm cm_src vcmo 2k
Ccm vcmo 0 2p

* ph_p and trip through kit buffers
* The detector clears trip 5 ns into ph_p.
Vph_p p_src 0 PULSE(0 {vdd} 490n 1n 1n 29n 1u)
Vtrip trip_src 0 PWL(0 0 {trip1} 0 {trip1+1n} {vdd} 1495n {vdd} 1496n 0
+ {trip2} 0 {trip2+1n} {vdd} 2495n {vdd} 2496n 0)
Xbuf_p ph_p p_src vdd vss sg13g2_buf_1
Xbuf_trip trip trip_src vdd vss sg13g2_buf_1

Xdut sarp sarn vcmo ph_p trip vdd vss out_switch

* SAR capacitors with their bottom-plate load
XCsarp sarp outp cap_cmim w=12.91u l=12.91u
XCsarn sarn outn cap_cmim w=12.91u l=12.91u
Cplate_outp outp 0 5f
Cplate_outn outn 0 5f

* output ramps, held at vcmi outside the conversion
Vdrive_p outp_src 0 PWL(0 0.6 489n 0.6 491n 0 520n 0 {stop1} {rise1} 905n {rise1} 906n 0.6
+ 1489n 0.6 1491n 0 1520n 0 {stop2} {rise2} 1905n {rise2} 1906n 0.6)
Vdrive_n outn_src 0 PWL(0 0.6 489n 0.6 491n {vdd} 520n {vdd} {stop1} {vdd-rise1} 905n {vdd-rise1} 906n 0.6
+ 1489n 0.6 1491n {vdd} 1520n {vdd} {stop2} {vdd-rise2} 1905n {vdd-rise2} 1906n 0.6)
Rdrive_p outp_src outp 100
Rdrive_n outn_src outn 100

.save v(vdd) v(sarp) v(sarn) v(outp) v(outn) v(vcmo) v(trip) v(outp_src) v(xdut.main_b) v(xdut.join_b)

.control
set num_threads=1
tran 0.1n 2000n 0 0.5n

let held_error = sarn - sarp
let cm_offset = (sarp + sarn)/2 - vcmo
let drop_p = sarp - vcmo
let drop_n = sarn - vcmo
let ramp_current = (outp_src - outp)/100
let half = vdd[0]/2

* period 1
meas tran delay_1 trig v(trip) val=$&half rise=1 td=500n targ v(xdut.main_b) val=$&half rise=1 td=500n
meas tran delay_join_1 trig v(trip) val=$&half rise=1 td=500n targ v(xdut.join_b) val=$&half rise=1 td=500n
meas tran error_1 find held_error at=890n
meas tran cm_1 find cm_offset at=890n
meas tran drop_p_1 max drop_p from=540n to=755n
meas tran drop_n_1 min drop_n from=540n to=755n
meas tran current_1 find ramp_current at=755n

* period 2
meas tran delay_2 trig v(trip) val=$&half rise=1 td=1500n targ v(xdut.main_b) val=$&half rise=1 td=1500n
meas tran delay_join_2 trig v(trip) val=$&half rise=1 td=1500n targ v(xdut.join_b) val=$&half rise=1 td=1500n
meas tran error_2 find held_error at=1890n
meas tran cm_2 find cm_offset at=1890n

* summary
let delay_ns = 1e9*(delay_1 + delay_2)/2
let join_lag_ns = 1e9*(delay_join_1 - delay_1)
let injection_mv = 1000*error_1
let injection_neg_mv = 1000*error_2
let cm_jump_mv = 1000*cm_1
let drop_mv = 1000*drop_p_1
if abs(drop_n_1) > drop_p_1
  let drop_mv = -1000*drop_n_1
end
let tau_ns = 1e9*(drop_mv/1000/current_1)*250f
let delay_over_tau = delay_ns/tau_ns
echo "delay_ns = $&delay_ns"
echo "join_lag_ns = $&join_lag_ns"
echo "injection_mv = $&injection_mv"
echo "injection_neg_mv = $&injection_neg_mv"
echo "cm_jump_mv = $&cm_jump_mv"
echo "drop_mv = $&drop_mv"
echo "tau_ns = $&tau_ns"
echo "delay_over_tau = $&delay_over_tau"
.endc

.end
