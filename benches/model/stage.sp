Hilt-Ramp model comparison: the stage over an eleven-step staircase from -125 to +125 mV
.param period=1u ibias=250n vrst=0.65 tmax=0.5n
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.csparam tmax={tmax}
.csparam discard={discard}
.param settle={discard*period}

* rising staircase after the discarded conversions at 0 V
Vvin vin 0 pwl(0 0 {settle-1n} 0 {settle+0*period} -0.125 {settle+1*period-1n} -0.125
+ {settle+1*period} -0.1 {settle+2*period-1n} -0.1 {settle+2*period} -0.075 {settle+3*period-1n} -0.075
+ {settle+3*period} -0.05 {settle+4*period-1n} -0.05 {settle+4*period} -0.025 {settle+5*period-1n} -0.025
+ {settle+5*period} 0 {settle+6*period-1n} 0 {settle+6*period} 0.025 {settle+7*period-1n} 0.025
+ {settle+7*period} 0.05 {settle+8*period-1n} 0.05 {settle+8*period} 0.075 {settle+9*period-1n} 0.075
+ {settle+9*period} 0.1 {settle+10*period-1n} 0.1 {settle+10*period} 0.125)

* Maximum step 0.5 ns, the stage benches' own, chosen by their convergence run (1 ns stopped runs)
.control
set num_threads=1
save outp outn sarp sarn xstage.trip xstage.xp xstage.xn
let count = 11
let last = discard + count
let tstop = (last + 0.48) * period
tran 0.2n $&tstop 0 $&tmax

let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let common = (v(outp) + v(outn)) / 2
let xdiff = v(xstage.xp) - v(xstage.xn)
let half_supply = 0.5 * v(outp)[0] + 0.5 * v(outn)[0]
let k = 0
while k < count
  let conversion = discard + k
  let when = (conversion + 0.904) * period
  let after = (conversion + 1.47) * period
  let from = (conversion + 0.52) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran cm find common at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  meas tran trip_at when v(xstage.trip)=0.6 rise=1 from=$&from
  meas tran x_at find xdiff at=$&trip_at
  let h = hp - hn
  let s = sn - sp
  let trip_ns = 1e9 * (trip_at - conversion * period)
  let x_mv = 1000 * x_at
  echo "stage_held_$&k = $&h"
  echo "stage_kept_$&k = $&s"
  echo "stage_cm_$&k = $&cm"
  echo "stage_trip_ns_$&k = $&trip_ns"
  echo "stage_x_mv_$&k = $&x_mv"
  let k = k + 1
end
echo "stage_conversions = $&last"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
