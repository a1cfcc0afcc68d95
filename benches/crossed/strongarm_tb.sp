strongarm block: decisions at +/-0.5 mV and +/-2 mV on the SAR plates, cal high

.option method=gear reltol=1e-4

.include $ROOT/benches/harness/strongarm_read.inc

* sarp - sarn in mV, one level a conversion, changed at 100 ns
* The sign alternates, and repeats once, so a decision that leans on the last one
* shows up at both sizes.
Vlevel level 0 PWL(0 0.5
+ 1100n 0.5 1101n -0.5
+ 2100n -0.5 2101n 0.5
+ 4100n 0.5 4101n -0.5
+ 6100n -0.5 6101n 2
+ 7100n 2 7101n -2
+ 8100n -2 8101n 2
+ 9100n 2 9101n -2)

.control
set num_threads=1
save v(cmp) v(ph_c) v(half) v(level) v(xdut.dec_p) v(xdut.dec_n)
tran 0.1n 10u 0 1n

* cmp is high for sarp above sarn, read 30 ns after each strobe ends
let split = abs(v(xdut.dec_p) - v(xdut.dec_n))
let half_supply = v(half)[0]
let wrong = 0
let wrong_small = 0
let wrong_large = 0
let slowest_ns = 0
let k = 0
while k < 10
  let from = k*1u + 900n
  let read_at = k*1u + 980n
  let level_at = k*1u + 900n
  meas tran level_k find v(level) at=$&level_at
  meas tran cmp_k find v(cmp) at=$&read_at
  meas tran strobe_k when v(ph_c)=v(half) rise=1 from=$&from
  meas tran split_k when split=$&half_supply rise=1 from=$&strobe_k
  let decide_ns = (split_k - strobe_k)*1e9
  if decide_ns > slowest_ns
    let slowest_ns = decide_ns
  end
  let said_high = cmp_k gt half_supply
  let wanted_high = level_k gt 0
  if said_high ne wanted_high
    let wrong = wrong + 1
    if abs(level_k) < 1
      let wrong_small = wrong_small + 1
    else
      let wrong_large = wrong_large + 1
    end
  end
  let cmp_level = cmp_k
  echo "cmp_$&k = $&cmp_level"
  let k = k + 1
end

echo "wrong_decisions = $&wrong"
echo "wrong_0p5mv = $&wrong_small"
echo "wrong_2mv = $&wrong_large"
echo "decide_ns = $&slowest_ns"
echo "conversions = 10"
shell sh $ROOT/benches/harness/cputime.sh
.endc

.end
