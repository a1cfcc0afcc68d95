Hilt-Ramp model: StrongARM decision level on the SAR plates, cal high, nominal devices
.option method=gear reltol=1e-4
.param tmax=1n
.csparam tmax={tmax}

.include $ROOT/benches/harness/strongarm_read.inc

* The strongarm_offset row's staircase cut to -3 to +3 mV in its 0.25 mV steps, 25
* decisions, since without mismatch the decision level sits well inside it. A level
* outside gives no flip and prints 1000 mV.
Blevel level 0 V = -3 + 0.25*floor((time - 100n)/1u + 1)

* Maximum step 1 ns, as the strongarm_offset row's deck: against 0.5 ns the decision level
* did not move (tt).
.control
set num_threads=1
save v(cmp) v(level) v(half)
tran 0.1n 25u 0 $&tmax
let half_supply = v(half)[0]
let offset_mv = 1000
let last = 0
let k = 0
while k < 25
  let read_at = k*1u + 980n
  let level_at = k*1u + 900n
  meas tran level_k find v(level) at=$&level_at
  meas tran cmp_k find v(cmp) at=$&read_at
  let now = cmp_k gt half_supply
  if k > 0
    if now > last
      let offset_mv = level_k - 0.125
    end
  end
  let last = now
  let k = k + 1
end
echo "offset_mv = $&offset_mv"
echo "conversions = 0"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
