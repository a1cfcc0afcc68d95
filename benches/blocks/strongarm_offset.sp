StrongARM offset: a rising staircase of sarp - sarn on the SAR plates, one decision a step, cal high

.option method=gear reltol=1e-4

* The offset is the level, referred to the SAR plates, at which the decision turns
* from low to high: the midpoint of the last low step and the first high one. The
* staircase runs from -6 to +6 mV in 0.25 mV steps, 49 decisions, each after ph_z
* with the stage's read window, so the read's charge sharing and injection count. An
* offset outside the staircase gives no flip and is printed as 1000 mV.

.include $ROOT/benches/harness/strongarm_read.inc

* sarp - sarn in mV, one step a decision, changed at 100 ns of each period
Blevel level 0 V = -6 + 0.25*floor((time - 100n)/1u + 1)

.control
set num_threads=1
save v(cmp) v(level) v(half)
tran 0.1n 49u 0 1n
let half_supply = v(half)[0]
let flips = 0
let offset_mv = 1000
let last = 0
let k = 0
while k < 49
  let read_at = k*1u + 980n
  let level_at = k*1u + 900n
  meas tran level_k find v(level) at=$&level_at
  meas tran cmp_k find v(cmp) at=$&read_at
  let now = cmp_k gt half_supply
  if k > 0
    if now ne last
      let flips = flips + 1
      if now > 0.5
        let offset_mv = level_k - 0.125
      end
    end
  end
  let last = now
  let k = k + 1
end
echo "flips = $&flips"
echo "offset_mv = $&offset_mv"
echo "decisions = 49"
echo "conversions = 0"
shell sh $ROOT/benches/harness/cputime.sh
.endc

.end
