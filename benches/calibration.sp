Hilt-Ramp calibration: searches from code -15 and from code +15, each followed by a shorted conversion, then one at +100 mV
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/cosim.inc
.csparam period={period}
.csparam discard={discard}

* Input shorted, then +100 mV in the last conversion. The trimmed offsets are read on
* the SAR plates at the end of the SAR's hold, which is what the search nulls, and the
* last two conversions give the gain from the input to the plates that refers them to
* the input. Everything after the reset waits out the discarded conversions.
.csparam shift={(discard-1)*period}
.param shift={(discard-1)*period}
Vvin vin 0 pwl(0 0 {shift+15*period-1n} 0 {shift+15*period} 0.1)

* code -15 loaded in conversion 1, search started in conversion 2 (both after the shift)
* code +15 loaded in conversion 8, search started in conversion 9
Vrst_n rst_n_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 500n 0 501n {vdd})
Vtrim_load trim_load_src 0 pwl(0 0 {shift+0.6u} 0 {shift+0.601u} {vdd} {shift+0.99u} {vdd} {shift+0.991u} 0
+ {shift+7.1u} 0 {shift+7.101u} {vdd} {shift+7.99u} {vdd} {shift+7.991u} 0)
Vstart start_src 0 pwl(0 0 {shift+1.5u} 0 {shift+1.501u} {vdd} {shift+2.2u} {vdd} {shift+2.201u} 0
+ {shift+8.5u} 0 {shift+8.501u} {vdd} {shift+9.2u} {vdd} {shift+9.201u} 0)
* trim_in is -15 (10001) until 5 us, then +15 (01111)
Vtrim4 trim4_src 0 pwl(0 {vdd} {shift+5u} {vdd} {shift+5.001u} 0)
Vtrim3 trim3_src 0 pwl(0 0 {shift+5u} 0 {shift+5.001u} {vdd})
Vtrim2 trim2_src 0 pwl(0 0 {shift+5u} 0 {shift+5.001u} {vdd})
Vtrim1 trim1_src 0 pwl(0 0 {shift+5u} 0 {shift+5.001u} {vdd})
Vtrim0 trim0_src 0 {vdd}

.control
set num_threads=1
save outp outn sarp sarn done off_a3 off_a2 off_a1 off_a0 off_b3 off_b2 off_b1 off_b0
let tstop = shift + 16.48u
tran 0.2n $&tstop 0 0.5n
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let sar = v(sarn) - v(sarp)
let vth = 0.6
let code_a_at = shift + 6.99u
let held_a_at = shift + 7.904u
let sar_a_at = shift + 8.47u
let code_b_at = shift + 13.99u
let held_b_at = shift + 14.904u
let sar_b_at = shift + 15.47u
let sar_c_at = shift + 16.47u

* search from -15
meas tran done_a when v(done)=0.6 rise=1
meas tran a3 find v(off_a3) at=$&code_a_at
meas tran a2 find v(off_a2) at=$&code_a_at
meas tran a1 find v(off_a1) at=$&code_a_at
meas tran a0 find v(off_a0) at=$&code_a_at
meas tran b3 find v(off_b3) at=$&code_a_at
meas tran b2 find v(off_b2) at=$&code_a_at
meas tran b1 find v(off_b1) at=$&code_a_at
meas tran b0 find v(off_b0) at=$&code_a_at
let code_a = 8*(b3 gt vth) + 4*(b2 gt vth) + 2*(b1 gt vth) + (b0 gt vth)
let code_a = code_a - 8*(a3 gt vth) - 4*(a2 gt vth) - 2*(a1 gt vth) - (a0 gt vth)
meas tran hp_a find held_p at=$&held_a_at
meas tran hn_a find held_n at=$&held_a_at
meas tran sar_a find sar at=$&sar_a_at

* search from +15
meas tran done_b when v(done)=0.6 rise=2
meas tran a3 find v(off_a3) at=$&code_b_at
meas tran a2 find v(off_a2) at=$&code_b_at
meas tran a1 find v(off_a1) at=$&code_b_at
meas tran a0 find v(off_a0) at=$&code_b_at
meas tran b3 find v(off_b3) at=$&code_b_at
meas tran b2 find v(off_b2) at=$&code_b_at
meas tran b1 find v(off_b1) at=$&code_b_at
meas tran b0 find v(off_b0) at=$&code_b_at
let code_b = 8*(b3 gt vth) + 4*(b2 gt vth) + 2*(b1 gt vth) + (b0 gt vth)
let code_b = code_b - 8*(a3 gt vth) - 4*(a2 gt vth) - 2*(a1 gt vth) - (a0 gt vth)
meas tran hp_b find held_p at=$&held_b_at
meas tran hn_b find held_n at=$&held_b_at
meas tran sar_b find sar at=$&sar_b_at
meas tran sar_c find sar at=$&sar_c_at

* cycles from the start request to done
let cycles_a = floor((done_a - shift - 1.5u) / period + 0.999)
let cycles_b = floor((done_b - shift - 8.5u) / period + 0.999)
let sar_gain = (sar_c - sar_b) / 0.1
let offset_a_mv = 1000 * sar_a / sar_gain
let offset_b_mv = 1000 * sar_b / sar_gain
let held_offset_a_mv = 1000 * (hp_a - hn_a) / 4
let held_offset_b_mv = 1000 * (hp_b - hn_b) / 4
let cycles = cycles_a
if cycles_b > cycles_a
  let cycles = cycles_b
end

* A search that does not settle to the same code with a trimmed offset has not
* settled, whatever its length, so it is reported as 99 cycles.
let settled = 1
if abs(code_a - code_b) > 1
  let settled = 0
end
if abs(offset_a_mv) > 2.5
  let settled = 0
end
if abs(offset_b_mv) > 2.5
  let settled = 0
end
if settled < 0.5
  let cycles = 99
end
echo "code_from_low = $&code_a"
echo "code_from_high = $&code_b"
echo "cycles_from_low = $&cycles_a"
echo "cycles_from_high = $&cycles_b"
echo "offset_from_low_mv = $&offset_a_mv"
echo "offset_from_high_mv = $&offset_b_mv"
echo "held_offset_from_low_mv = $&held_offset_a_mv"
echo "held_offset_from_high_mv = $&held_offset_b_mv"
echo "sar_gain = $&sar_gain"
echo "settled = $&settled"
echo "cycles = $&cycles"
let conversions = 16 + discard - 1
echo "conversions = $&conversions"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
