Hilt-Ramp start-up: supply ramped from 0 V with no forced reset, conversions until the held result settles
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.option method=gear reltol=1e-4

* supply ramped over the first 500 ns; the latches start wherever the ramp leaves them
Vdd vdd 0 pwl(0 0 500n {vdd})
Vph_z_power_up ph_z_power_up 0 0
Vph_p_power_up ph_p_power_up 0 0

Vvin vin 0 0.1

.control
set num_threads=1
save outp outn sarp sarn
tran 0.2n 20u 0 0.5n
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(20)
let k = 0
while k < 20
  let when = (k + 0.904) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  let h = hp - hn
  let held[k] = h
  echo "held_$&k = $&h"
  let k = k + 1
end

* conversions to discard: those before the last one more than 0.5 mV from the
* settled result, which the last three must share
let settled = held[19]
let discard = 0
let k = 0
while k < 20
  if abs(held[k] - settled) > 0.5m
    let discard = k + 1
  end
  let k = k + 1
end
if discard > 17
  let discard = 99
end
echo "settled_v = $&settled"
echo "discard_conversions = $&discard"
echo "conversions = 20"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
