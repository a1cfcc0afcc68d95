* Eleven levels from -125 to +125 mV at the input, in a jumping order, after ten
* conversions at 0 V that are discarded. Level 5 (0 V) comes once after each end of
* the range, and the difference between the two is the memory figure. The deck sets
* period and tmax.
*
* The ten discarded conversions let the sampled gates of the ramp sources reach their
* periodic state from the operating point. Each ph_p refresh closes only part of the
* gap left by the bottoms' gate charge at stop and start, so the held result creeps by
* about 4 mV over the first ten conversions at tt (doc/failures.rst, held result still
* settling during the linearity run), and the end-point fit turned that creep into a
* bow.
.csparam tmax={tmax}
.param settle={10*period}

.param lv0=-0.125 lv1=-0.1 lv2=-0.075 lv3=-0.05 lv4=-0.025 lv5=0
.param lv6=0.025 lv7=0.05 lv8=0.075 lv9=0.1 lv10=0.125
Vvin vin 0 pwl(0 {lv5} {settle+1*period-1n} {lv5} {settle+1*period} {lv10} {settle+2*period-1n} {lv10}
+ {settle+2*period} {lv5} {settle+3*period-1n} {lv5} {settle+3*period} {lv0} {settle+4*period-1n} {lv0}
+ {settle+4*period} {lv5} {settle+5*period-1n} {lv5} {settle+5*period} {lv2} {settle+6*period-1n} {lv2}
+ {settle+6*period} {lv8} {settle+7*period-1n} {lv8} {settle+7*period} {lv1} {settle+8*period-1n} {lv1}
+ {settle+8*period} {lv9} {settle+9*period-1n} {lv9} {settle+9*period} {lv3} {settle+10*period-1n} {lv3}
+ {settle+10*period} {lv7} {settle+11*period-1n} {lv7} {settle+11*period} {lv4} {settle+12*period-1n} {lv4}
+ {settle+12*period} {lv6})

.control
set num_threads=1
save outp outn sarp sarn
let first = 10
let last = first + 13
let tstop = last * period
tran 0.2n $&tstop 0 $&tmax

* level of each measured conversion, after the ten discarded ones and one more at 0 V
compose order values 5 10 5 0 5 2 8 1 9 3 7 4 6
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(11)
let kept = vector(11)
let vin = -0.125 + 0.025 * vector(11)
let held_all = vector(12)
let sar_all = vector(12)
let k = 1
while k < 13
  let conversion = first + k
  let when = (conversion + 0.904) * period
  let after = (conversion + 0.915) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  let h = hp - hn
  let s = sn - sp
  let level = order[k]
  let j = k - 1
  let held_all[j] = h
  let sar_all[j] = s
  if k eq 2
    let mid_after_top = s
  end
  if k eq 4
    let mid_after_bottom = s
  end
  if k ne 4
    let held[level] = h
    let kept[level] = s
  end
  echo "held_$&k = $&h"
  echo "sar_$&k = $&s"
  let k = k + 1
end

* What the SAR plates keep after ph_z lies on a line through the held results, with
* the share that their own parasitics leave and a small pedestal.
let held_mean = mean(held_all)
let sar_mean = mean(sar_all)
let sar_ratio = mean((held_all - held_mean) * (sar_all - sar_mean)) / mean((held_all - held_mean) * (held_all - held_mean))
let sar_pedestal = sar_mean - sar_ratio * held_mean
let sar_off_mv = 1000 * vecmax(abs(sar_all - sar_ratio * held_all - sar_pedestal))
let sar_pedestal_mv = 1000 * sar_pedestal

* linearity of what the SAR keeps, referred to the output through the SAR's share
let line = kept[0] + (kept[10] - kept[0]) * (vin - vin[0]) / (vin[10] - vin[0])
let inl_mv = 1000 * vecmax(abs(kept - line)) / sar_ratio
let held_line = held[0] + (held[10] - held[0]) * (vin - vin[0]) / (vin[10] - vin[0])
let held_inl_mv = 1000 * vecmax(abs(held - held_line))
let slope = (held[10] - held[0]) / (vin[10] - vin[0])
let memory_mv = 1000 * (mid_after_top - mid_after_bottom) / sar_ratio

* A sample that the SAR does not keep as it was held fails the row.
if sar_off_mv > 5
  let inl_mv = 999
  let slope = 0
end
echo "gain = $&slope"
echo "sar_ratio = $&sar_ratio"
echo "sar_pedestal_mv = $&sar_pedestal_mv"
echo "sar_off_mv = $&sar_off_mv"
echo "held_inl_mv = $&held_inl_mv"
echo "memory_mv = $&memory_mv"
echo "inl_mv = $&inl_mv"
echo "conversions = $&last"
shell sh $ROOT/benches/harness/cputime.sh
.endc
