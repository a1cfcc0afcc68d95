Hilt-Ramp frame: calibration, then pixels at -125, 0, +125 mV and two beyond the range
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/cosim.inc
.csparam period={period}
.csparam half_supply={vdd/2}
.option method=gear reltol=1e-4

* input: shorted during calibration, then the five samples from conversion 7
Vvin vin 0 pwl(0 0 6u 0 6.001u -0.125 6.999u -0.125 7u 0 7.999u 0 8u 0.125
+ 8.999u 0.125 9u -0.3 9.999u -0.3 10u 0.3)

Vrst_n rst_n_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 500n 0 501n {vdd})
Vstart start_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.2u {vdd} 1.201u 0)
Vtrim_load trim_load_src 0 0
Vtrim4 trim4_src 0 0
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 0
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0

.control
set num_threads=1
save outp outn sarp sarn done xstage.trip vdd#branch
tran 0.2n 11u
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let idd = -vdd#branch
meas tran done_at when v(done)=0.6 rise=1
let done_us = 1e6 * done_at
echo "done_us = $&done_us"

let vin = vector(5)
let vin[0] = -0.125
let vin[1] = 0
let vin[2] = 0.125
let vin[3] = -0.3
let vin[4] = 0.3
let k = 0
while k < 5
  let start = (k + 6) * period
  let when = start + 0.904 * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  let held = hp - hn
  let from = start + 0.5 * period
  meas tran trip_at when v(xstage.trip)=$&half_supply rise=1 td=$&from
  meas tran outp_at find v(outp) at=$&trip_at
  meas tran outn_at find v(outn) at=$&trip_at
  let cm_mv = 1000 * ((outp_at + outn_at) / 2 - half_supply)
  let trip_ns = 1e9 * (trip_at - start)
  let window_from = start + 0.912 * period
  let window_to = start + 0.918 * period
  meas tran supply avg idd from=$&window_from to=$&window_to
  let supply_ua = 1e6 * supply
  let vin_now = vin[k]
  echo "vin_$&k = $&vin_now"
  echo "held_$&k = $&held"
  echo "trip_ns_$&k = $&trip_ns"
  echo "cm_mv_$&k = $&cm_mv"
  echo "supply_ua_$&k = $&supply_ua"
  let k = k + 1
end
echo "conversions = 11"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
