* Eleven levels from -125 to +125 mV at the input, in a jumping order after one
* discarded conversion. Level 5 (0 V) comes once after each end of the range, and
* the difference between the two is the memory figure. The deck sets period and tmax.
.csparam tmax={tmax}

.param lv0=-0.125 lv1=-0.1 lv2=-0.075 lv3=-0.05 lv4=-0.025 lv5=0
.param lv6=0.025 lv7=0.05 lv8=0.075 lv9=0.1 lv10=0.125
Vvin vin 0 pwl(0 {lv5} {1*period-1n} {lv5} {1*period} {lv10} {2*period-1n} {lv10}
+ {2*period} {lv5} {3*period-1n} {lv5} {3*period} {lv0} {4*period-1n} {lv0}
+ {4*period} {lv5} {5*period-1n} {lv5} {5*period} {lv2} {6*period-1n} {lv2}
+ {6*period} {lv8} {7*period-1n} {lv8} {7*period} {lv1} {8*period-1n} {lv1}
+ {8*period} {lv9} {9*period-1n} {lv9} {9*period} {lv3} {10*period-1n} {lv3}
+ {10*period} {lv7} {11*period-1n} {lv7} {11*period} {lv4} {12*period-1n} {lv4}
+ {12*period} {lv6})

.control
set num_threads=1
save outp outn sarp sarn
let tstop = 13 * period
tran 0.2n $&tstop 0 $&tmax

* level of each conversion, conversion 0 discarded
compose order values 5 10 5 0 5 2 8 1 9 3 7 4 6
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(11)
let vin = -0.125 + 0.025 * vector(11)
let held_all = vector(12)
let sar_all = vector(12)
let k = 1
while k < 13
  let when = (k + 0.904) * period
  let after = (k + 0.915) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  let h = hp - hn
  let level = order[k]
  let j = k - 1
  let held_all[j] = h
  let sar_all[j] = sn - sp
  if k eq 2
    let mid_after_top = h
  end
  if k eq 4
    let mid_after_bottom = h
  end
  if k ne 4
    let held[level] = h
  end
  echo "held_$&k = $&h"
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

let line = held[0] + (held[10] - held[0]) * (vin - vin[0]) / (vin[10] - vin[0])
let inl_mv = 1000 * vecmax(abs(held - line))
let slope = (held[10] - held[0]) / (vin[10] - vin[0])
let memory_mv = 1000 * (mid_after_top - mid_after_bottom)

* A sample that the SAR does not keep as it was held fails the row.
if sar_off_mv > 5
  let inl_mv = 999
  let slope = 0
end
echo "gain = $&slope"
echo "sar_ratio = $&sar_ratio"
echo "sar_pedestal_mv = $&sar_pedestal_mv"
echo "sar_off_mv = $&sar_off_mv"
echo "memory_mv = $&memory_mv"
echo "inl_mv = $&inl_mv"
echo "conversions = 13"
shell sh $ROOT/benches/harness/cputime.sh
.endc
