Hilt-Ramp power: three conversions at 1 MS/s with calibration idle, the last beyond the range, then a row of clipped pixels
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.csparam supply={vdd}

* a row with highlights keeps the tail on until the end of ph_t in every conversion
Vvin vin 0 pwl(0 0 {period-1n} 0 {period} 0.1 {2*period-1n} 0.1 {2*period} 0.3
+ {3*period-1n} 0.3 {3*period} -0.3 {4*period-1n} -0.3 {4*period} 0.3 {5*period-1n} 0.3 {5*period} -0.3)

.control
set num_threads=1
save vdd#branch
tran 0.2n 6u 0 0.5n
let idd = -vdd#branch
meas tran iavg avg idd from=0 to=3u
meas tran iclipped avg idd from=3u to=6u
meas tran idle avg idd from=2.93u to=2.95u
let power_uw = 1e6 * supply * iavg
let power_saturated_uw = 1e6 * supply * iclipped
let idle_ua = 1e6 * idle
echo "power_uw = $&power_uw"
echo "power_saturated_uw = $&power_saturated_uw"
echo "idle_ua = $&idle_ua"
echo "conversions = 6"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
