Hilt-Ramp gain: conversions at +100 mV and -100 mV input after the discarded conversions at 0 V
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}

* The last discarded conversion at 0 V is read as well, for the plates' share.
.csparam discard={discard}
.param settle={discard*period}
Vvin vin 0 pwl(0 0 {settle-1n} 0 {settle} 0.1 {settle+period-1n} 0.1 {settle+period} -0.1)

.control
set num_threads=1
save outp outn sarp sarn
let last = discard + 2
let tstop = (last + 0.48) * period
tran 0.2n $&tstop 0 0.5n
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(3)
let sar = vector(3)
let k = 0
while k < 3
  let conversion = discard - 1 + k
  let when = (conversion + 0.904) * period
  let after = (conversion + 1.47) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  let held[k] = hp - hn
  let sar[k] = sn - sp
  let k = k + 1
end
let held_high = held[1]
let held_low = held[2]
let gain = (held_high - held_low) / 0.2

* What the SAR plates keep at the end of their hold lies on a line through the held results, with
* the share that their own parasitics leave and a small pedestal.
let held_mean = mean(held)
let sar_mean = mean(sar)
let sar_ratio = mean((held - held_mean) * (sar - sar_mean)) / mean((held - held_mean) * (held - held_mean))
let sar_pedestal = sar_mean - sar_ratio * held_mean
let sar_off_mv = 1000 * vecmax(abs(sar - sar_ratio * held - sar_pedestal))

* A sample that the SAR does not keep as it was held fails the row.
if sar_off_mv > 5
  let gain = 0
end
echo "held_low = $&held_low"
echo "held_high = $&held_high"
echo "sar_ratio = $&sar_ratio"
echo "sar_off_mv = $&sar_off_mv"
echo "gain = $&gain"
echo "conversions = $&last"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
