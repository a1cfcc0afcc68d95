Hilt-Ramp at 2 MS/s: gain and linearity over eleven conversions, phases halved and bias doubled
.param period=0.5u ibias=500n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.option method=gear reltol=1e-4

* input staircase, -125 mV to +125 mV in 25 mV steps
Bvin vin 0 V = -0.125 + 0.025 * floor(time / period + 1e-6)

.control
set num_threads=1
save outp outn sarp sarn
tran 0.1n 5.5u
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(11)
let vin = vector(11)
let k = 0
while k < 11
  let when = (k + 0.904) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  let h = hp - hn
  let held[k] = h
  let vin[k] = -0.125 + 0.025 * k
  echo "held_$&k = $&h"
  let k = k + 1
end
let line = held[0] + (held[10] - held[0]) * (vin - vin[0]) / (vin[10] - vin[0])
let inl_mv = 1000 * vecmax(abs(held - line))
let slope = (held[10] - held[0]) / (vin[10] - vin[0])
echo "gain = $&slope"
echo "inl_mv = $&inl_mv"
echo "conversions = 11"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
