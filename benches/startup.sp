Hilt-Ramp start-up: supply ramped from 0 V with no forced reset, conversions until the held result settles
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}

* supply ramped over the first 500 ns; the latches start wherever the ramp leaves them
Vdd vdd 0 pwl(0 0 500n {vdd})
Vph_z_power_up ph_z_power_up 0 0
Vph_p_power_up ph_p_power_up 0 0

Vvin vin 0 0.1

.control
set num_threads=1
save outp outn sarp sarn
let count = 10
let tstop = (count + 0.48) * period
tran 0.2n $&tstop 0 0.5n
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(count)
let kept = vector(count)
let k = 0
while k < count
  let when = (k + 0.904) * period
  let after = (k + 1.47) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  let h = hp - hn
  let s = sn - sp
  let held[k] = h
  let kept[k] = s
  echo "held_$&k = $&h"
  echo "sar_$&k = $&s"
  let k = k + 1
end

* Conversions to discard: those up to the last one more than 0.5 mV from the settled
* result, on the held result or on what the SAR keeps. The last three must agree.
let settled = held[count - 1]
let settled_sar = kept[count - 1]
let discard = 0
let k = 0
while k < count
  if abs(held[k] - settled) > 0.5m
    let discard = k + 1
  end
  if abs(kept[k] - settled_sar) > 0.5m
    let discard = k + 1
  end
  let k = k + 1
end
if discard > count - 3
  let discard = 99
end
echo "settled_v = $&settled"
echo "settled_sar_v = $&settled_sar"
echo "discard_conversions = $&discard"
echo "conversions = $&count"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
