out_switch block: opening delay and held error with the SAR loads, one conversion

.option method=gear reltol=1e-4

* 3.5 V/us ramps on both outputs, stopped at the trip
.param slope=3.5e6 trip_at=760n
.param rise={slope*(trip_at+0.5n-520n)}

* supplies and vcmo
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm_src 0 0.6
Rcm cm_src vcmo 2k
Ccm vcmo 0 2p

* ph_p and trip through kit buffers
Vph_p p_src 0 PULSE(0 {vdd} 490n 1n 1n 29n 1u)
Vtrip trip_src 0 PWL(0 0 {trip_at} 0 {trip_at+1n} {vdd} 995n {vdd} 996n 0)
Xbuf_p ph_p p_src vdd vss sg13g2_buf_1
Xbuf_trip trip trip_src vdd vss sg13g2_buf_1

Xdut sarp sarn vcmo ph_p trip vdd vss out_switch

* SAR capacitors and their bottom-plate load
XCsarp sarp outp cap_cmim w=12.91u l=12.91u
XCsarn sarn outn cap_cmim w=12.91u l=12.91u
Cplate_outp outp 0 5f
Cplate_outn outn 0 5f

* output ramps, back at vcmi from 905 ns
Vdrive_p outp_src 0 PWL(0 0.6 489n 0.6 491n 0 520n 0 {trip_at+0.5n} {rise} 905n {rise} 906n 0.6)
Vdrive_n outn_src 0 PWL(0 0.6 489n 0.6 491n {vdd} 520n {vdd} {trip_at+0.5n} {vdd-rise} 905n {vdd-rise} 906n 0.6)
Rdrive_p outp_src outp 100
Rdrive_n outn_src outn 100

.save v(vdd) v(sarp) v(sarn) v(trip) v(xdut.main_b) v(xdut.join_b)

.control
set num_threads=1
tran 0.1n 1000n 0 0.5n

let half = vdd[0]/2
meas tran open_delay trig v(trip) val=$&half rise=1 td=500n targ v(xdut.main_b) val=$&half rise=1 td=500n
meas tran join_delay trig v(trip) val=$&half rise=1 td=500n targ v(xdut.join_b) val=$&half rise=1 td=500n
let held_error = sarn - sarp
meas tran error find held_error at=890n

let open_delay_ns = 1e9*open_delay
let join_lag_ns = 1e9*(join_delay - open_delay)
let injection_mv = 1000*error
echo "open_delay_ns = $&open_delay_ns"
echo "join_lag_ns = $&join_lag_ns"
echo "injection_mv = $&injection_mv"
echo "conversions = 1"
shell sh $ROOT/benches/harness/cputime.sh
.endc

.end
