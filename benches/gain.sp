Hilt-Ramp gain: two conversions at -100 mV and +100 mV input
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/tied.inc
.csparam period={period}
.option method=gear reltol=1e-4

Vvin vin 0 pwl(0 -0.1 {period-1n} -0.1 {period} 0.1)

.control
set num_threads=1
save outp outn sarp sarn
tran 0.2n 2u
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let held = vector(2)
let k = 0
while k < 2
  let when = (k + 0.904) * period
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  let held[k] = hp - hn
  let k = k + 1
end
let held_low = held[0]
let held_high = held[1]
let gain = (held_high - held_low) / 0.2
echo "held_low = $&held_low"
echo "held_high = $&held_high"
echo "gain = $&gain"
echo "conversions = 2"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
