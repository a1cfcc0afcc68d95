Hilt-Ramp frame: calibration, then pixels at -125, 0, +125 mV and two beyond the range
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/cosim.inc
.csparam period={period}
.csparam half_supply={vdd/2}
.csparam discard={discard}

* input: shorted through the discarded conversions and the calibration, then the five
* samples
.param begin={discard*period}
Vvin vin 0 pwl(0 0 {begin+6u} 0 {begin+6.001u} -0.125 {begin+6.999u} -0.125 {begin+7u} 0
+ {begin+7.999u} 0 {begin+8u} 0.125 {begin+8.999u} 0.125 {begin+9u} -0.3 {begin+9.999u} -0.3
+ {begin+10u} 0.3)

Vrst_n rst_n_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 500n 0 501n {vdd})
Vstart start_src 0 pwl(0 0 {begin+0.5u} 0 {begin+0.501u} {vdd} {begin+1.2u} {vdd} {begin+1.201u} 0)
Vtrim_load trim_load_src 0 0
Vtrim4 trim4_src 0 0
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 0
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0

.control
set num_threads=1
save outp outn sarp sarn vcmo ph_z done xstage.trip xstage.xout.main_b vdd#branch
let last = discard + 11
let tstop = (last + 0.48) * period
tran 0.2n $&tstop 0 0.5n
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
  let start = (discard + k + 6) * period
  let from = start + 0.5 * period
  let when = start + 0.904 * period
  let after = start + 1.47 * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  let held = hp - hn

  * trip, opening of the output switch, and ph_z
  meas tran trip_at when v(xstage.trip)=$&half_supply rise=1 td=$&from
  meas tran open_at when v(xstage.xout.main_b)=$&half_supply rise=1 td=$&trip_at
  meas tran z_at when v(ph_z)=$&half_supply rise=1 td=$&from
  let trip_ns = 1e9 * (trip_at - start)
  let open_ns = 1e9 * (open_at - start)
  let z_ns = 1e9 * (z_at - start)

  * common mode at the hold, and what the SAR keeps at the end of its hold
  meas tran outp_at find v(outp) at=$&open_at
  meas tran outn_at find v(outn) at=$&open_at
  meas tran sarp_at find v(sarp) at=$&after
  meas tran sarn_at find v(sarn) at=$&after
  meas tran vcmo_at find v(vcmo) at=$&after
  let sar = sarn_at - sarp_at
  let cm_hold_mv = 1000 * ((outp_at + outn_at) / 2 - half_supply)
  let cm_sar_mv = 1000 * ((sarp_at + sarn_at) / 2 - vcmo_at)

  * Idle supply once the sampler's bootstrap has recharged after ph_z. At ss_cold
  * that recharge draws about 75 uA until 916 ns, which hid a burning tail and let
  * its spread between samples decide beyond_ok.
  let window_from = start + 0.93 * period
  let window_to = start + 0.95 * period
  meas tran supply avg idd from=$&window_from to=$&window_to
  let supply_ua = 1e6 * supply
  let vin_now = vin[k]
  echo "vin_$&k = $&vin_now"
  echo "held_$&k = $&held"
  echo "sar_$&k = $&sar"
  echo "trip_ns_$&k = $&trip_ns"
  echo "open_ns_$&k = $&open_ns"
  echo "z_ns_$&k = $&z_ns"
  echo "cm_hold_mv_$&k = $&cm_hold_mv"
  echo "cm_sar_mv_$&k = $&cm_sar_mv"
  echo "supply_ua_$&k = $&supply_ua"
  let k = k + 1
end
echo "conversions = $&last"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
