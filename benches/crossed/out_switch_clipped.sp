out_switch block: what the SAR plates keep after ph_z, in range and clipped at the rails

.option method=gear reltol=1e-4

* conversion 1 trips mid-ramp, conversion 2 runs both outputs to the rails and is
* tripped by the fall of ph_t at 890 ns, like a pixel beyond the range
.param slope=3.5e6 trip_at=760n forced_at=1890n
.param rise={slope*(trip_at+0.5n-520n)}

* supplies and vcmo
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm_src 0 0.6
Rcm cm_src vcmo 2k
Ccm vcmo 0 2p

* ph_p and trip through kit buffers
Vph_p p_src 0 PULSE(0 {vdd} 490n 1n 1n 29n 1u)
Vtrip trip_src 0 PWL(0 0 {trip_at} 0 {trip_at+1n} {vdd} 1495n {vdd} 1496n 0
+ {forced_at} 0 {forced_at+1n} {vdd})
Xbuf_p ph_p p_src vdd vss sg13g2_buf_1
Xbuf_trip trip trip_src vdd vss sg13g2_buf_1

Xdut sarp sarn vcmo ph_p trip vdd vss out_switch

* SAR capacitors, plate and wire loads as in the stage
XCsarp sarp outp cap_cmim w=12.86u l=12.86u
XCsarn sarn outn cap_cmim w=12.86u l=12.86u
Csarp_wire sarp 0 2f
Csarn_wire sarn 0 2f
Cplate_outp outp 0 5f
Cplate_outn outn 0 5f

* output drive, back at vcmi from 905 ns
Vdrive_p outp_src 0 PWL(0 0.6 489n 0.6 491n 0 520n 0 {trip_at+0.5n} {rise} 905n {rise} 906n 0.6
+ 1489n 0.6 1491n 0 1520n 0 1800n {vdd} 1905n {vdd} 1906n 0.6)
Vdrive_n outn_src 0 PWL(0 0.6 489n 0.6 491n {vdd} 520n {vdd} {trip_at+0.5n} {vdd-rise} 905n {vdd-rise} 906n 0.6
+ 1489n 0.6 1491n {vdd} 1520n {vdd} 1800n 0 1905n 0 1906n 0.6)
Rdrive_p outp_src outp 100
Rdrive_n outn_src outn 100

.save v(vdd) v(outp) v(outn) v(sarp) v(sarn)

.control
set num_threads=1
tran 0.1n 2000n 0 0.5n

* held at 904 ns against the plates after ph_z, as the frame bench reads them,
* and the plates' drift over the next 75 ns
let held = (v(outp) - v(sarp)) - (v(outn) - v(sarn))
let sar = v(sarn) - v(sarp)
meas tran held_1 find held at=904n
meas tran sar_1 find sar at=915n
meas tran sar_1_late find sar at=990n
meas tran held_2 find held at=1904n
meas tran sar_2 find sar at=1915n
meas tran sar_2_late find sar at=1990n
meas tran plate_high max v(sarn) from=1906n to=1990n

let ratio = sar_1/held_1
let clipped_held = held_2
let clipped_loss_mv = 1000*(ratio*held_2 - sar_2)
let range_drift_mv = 1000*(sar_1 - sar_1_late)
let clipped_drift_mv = 1000*(sar_2 - sar_2_late)
let plate_above_vdd_mv = 1000*(plate_high - vdd[0])
echo "ratio = $&ratio"
echo "clipped_held = $&clipped_held"
echo "clipped_loss_mv = $&clipped_loss_mv"
echo "range_drift_mv = $&range_drift_mv"
echo "clipped_drift_mv = $&clipped_drift_mv"
echo "plate_above_vdd_mv = $&plate_above_vdd_mv"
echo "conversions = 2"
shell sh $ROOT/benches/harness/cputime.sh
.endc

.end
