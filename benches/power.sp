Hilt-Ramp power: three conversions at 1 MS/s with calibration idle, the last beyond the range, then a row of clipped pixels
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.csparam supply={vdd}

* Discarded conversions at 0 V first, as in the other stage benches, so that the
* average is taken from the state the stage keeps (0.3 uW less than from the start).
* Then a row of bright pixels beyond the range, three at +0.3 V, none of which crosses.
.csparam discard={discard}
.param settle={discard*period}
Vvin vin 0 pwl(0 0 {settle+period-1n} 0 {settle+period} 0.1 {settle+2*period-1n} 0.1 {settle+2*period} 0.3
+ {settle+6*period} 0.3)

.control
set num_threads=1
save vdd#branch
let start = discard * period
let middle = start + 3 * period
let last = start + 6 * period
let idle_from = middle - 70n
let idle_to = middle - 50n
tran 0.2n $&last 0 0.5n
let idd = -vdd#branch
meas tran iavg avg idd from=$&start to=$&middle
meas tran iclipped avg idd from=$&middle to=$&last
meas tran idle avg idd from=$&idle_from to=$&idle_to
let power_uw = 1e6 * supply * iavg
let power_saturated_uw = 1e6 * supply * iclipped
let idle_ua = 1e6 * idle
echo "power_uw = $&power_uw"
echo "power_saturated_uw = $&power_saturated_uw"
echo "idle_ua = $&idle_ua"
let conversions = discard + 6
echo "conversions = $&conversions"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
