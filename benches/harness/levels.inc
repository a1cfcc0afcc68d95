* Eleven levels from -125 to +125 mV at the input in a jumping order, then a clipped
* pixel at each end, after the discarded conversions at 0 V. Level 5 (0 V) comes once
* after each end of the range and once after each clipped pixel, and the spread of those
* four is the memory figure. The deck sets period and tmax.
*
* Each conversion is read where the SAR uses it, on its plates just before ph_z falls
* at 475 ns of the next period, and referred to the output through the plates' share.
.csparam tmax={tmax}
.csparam discard={discard}
.param settle={discard*period}

.param lv0=-0.125 lv1=-0.1 lv2=-0.075 lv3=-0.05 lv4=-0.025 lv5=0
.param lv6=0.025 lv7=0.05 lv8=0.075 lv9=0.1 lv10=0.125 clip=0.3
Vvin vin 0 pwl(0 {lv5} {settle+1*period-1n} {lv5} {settle+1*period} {lv10} {settle+2*period-1n} {lv10}
+ {settle+2*period} {lv5} {settle+3*period-1n} {lv5} {settle+3*period} {lv0} {settle+4*period-1n} {lv0}
+ {settle+4*period} {lv5} {settle+5*period-1n} {lv5} {settle+5*period} {lv2} {settle+6*period-1n} {lv2}
+ {settle+6*period} {lv8} {settle+7*period-1n} {lv8} {settle+7*period} {lv1} {settle+8*period-1n} {lv1}
+ {settle+8*period} {lv9} {settle+9*period-1n} {lv9} {settle+9*period} {lv3} {settle+10*period-1n} {lv3}
+ {settle+10*period} {lv7} {settle+11*period-1n} {lv7} {settle+11*period} {lv4} {settle+12*period-1n} {lv4}
+ {settle+12*period} {lv6} {settle+13*period-1n} {lv6} {settle+13*period} {clip} {settle+14*period-1n} {clip}
+ {settle+14*period} {lv5} {settle+15*period-1n} {lv5} {settle+15*period} {-clip} {settle+16*period-1n} {-clip}
+ {settle+16*period} {lv5})

.control
set num_threads=1
save outp outn sarp sarn
let count = 17
let last = discard + count
let tstop = (last + 0.48) * period
tran 0.2n $&tstop 0 $&tmax

* level of each measured conversion, 11 and 12 the clipped pixels
compose order values 5 10 5 0 5 2 8 1 9 3 7 4 6 11 5 12 5
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(11)
let kept = vector(11)
let vin = -0.125 + 0.025 * vector(11)
let held_in = vector(13)
let sar_in = vector(13)
let memory = vector(4)
let k = 0
while k < count
  let conversion = discard + k
  let when = (conversion + 0.904) * period
  let after = (conversion + 1.47) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  let h = hp - hn
  let s = sn - sp
  let level = order[k]
  if k lt 13
    let held_in[k] = h
    let sar_in[k] = s
  end
  if k eq 13
    let clip_high_held = h
    let clip_high_sar = s
  end
  if k eq 15
    let clip_low_held = h
    let clip_low_sar = s
  end
  if k eq 2
    let memory[0] = s
  end
  if k eq 4
    let memory[1] = s
  end
  if k eq 14
    let memory[2] = s
  end
  if k eq 16
    let memory[3] = s
  end
  * the line takes level 5 from the first conversion, not the memory readings
  let line_point = (k lt 13) * (k ne 2) * (k ne 4)
  if line_point > 0.5
    let held[level] = h
    let kept[level] = s
  end
  echo "held_$&k = $&h"
  echo "sar_$&k = $&s"
  let k = k + 1
end

* What the SAR plates keep lies on a line through the in-range held results, with the
* share that their own parasitics leave and a small pedestal.
let held_mean = mean(held_in)
let sar_mean = mean(sar_in)
let sar_ratio = mean((held_in - held_mean) * (sar_in - sar_mean)) / mean((held_in - held_mean) * (held_in - held_mean))
let sar_pedestal = sar_mean - sar_ratio * held_mean
let sar_off_mv = 1000 * vecmax(abs(sar_in - sar_ratio * held_in - sar_pedestal))
let sar_pedestal_mv = 1000 * sar_pedestal
let clip_off = vector(2)
let clip_off[0] = clip_high_sar - sar_ratio * clip_high_held - sar_pedestal
let clip_off[1] = clip_low_sar - sar_ratio * clip_low_held - sar_pedestal
let clip_off_mv = 1000 * vecmax(abs(clip_off))

* linearity of what the SAR keeps, referred to the output through the SAR's share
let line = kept[0] + (kept[10] - kept[0]) * (vin - vin[0]) / (vin[10] - vin[0])
let inl_mv = 1000 * vecmax(abs(kept - line)) / sar_ratio
let held_line = held[0] + (held[10] - held[0]) * (vin - vin[0]) / (vin[10] - vin[0])
let held_inl_mv = 1000 * vecmax(abs(held - held_line))
let slope = (held[10] - held[0]) / (vin[10] - vin[0])
let memory_mv = 1000 * (vecmax(memory) - vecmin(memory)) / sar_ratio

* An in-range sample that the SAR does not keep as it was held fails the row.
if sar_off_mv > 5
  let inl_mv = 999
  let slope = 0
end
echo "gain = $&slope"
echo "sar_ratio = $&sar_ratio"
echo "sar_pedestal_mv = $&sar_pedestal_mv"
echo "sar_off_mv = $&sar_off_mv"
echo "clip_off_mv = $&clip_off_mv"
echo "held_inl_mv = $&held_inl_mv"
echo "memory_mv = $&memory_mv"
echo "inl_mv = $&inl_mv"
echo "conversions = $&last"
shell sh $ROOT/benches/harness/cputime.sh
.endc
