Hilt-Ramp offset: one conversion at code 0 after the discarded ones, calibration from code 0, one trimmed conversion, one at +100 mV
.param period=1u ibias=250n vrst=0.65
.include $ROOT/benches/harness/stage.inc
.include $ROOT/benches/harness/powerup.inc
.include $ROOT/benches/harness/cosim.inc
.csparam period={period}

* Input shorted at the pixel, then +100 mV in the last conversion. The offset is read
* on the SAR plates at the end of the SAR's hold, which is what the calibration nulls,
* and the last two conversions give the gain from the input to the plates that refers
* it to the input.
.csparam discard={discard}
.param begin={discard*period}
Vvin vin 0 pwl(0 0 {begin+7*period-1n} 0 {begin+7*period} 0.1)

* logic: reset, then a search started once the discarded conversions are over
Vrst_n rst_n_src 0 pwl(0 {vdd} 5n {vdd} 6n 0 500n 0 501n {vdd})
Vstart start_src 0 pwl(0 0 {begin+0.5*period} 0 {begin+0.501*period} {vdd} {begin+1.2*period} {vdd} {begin+1.201*period} 0)
Vtrim_load trim_load_src 0 0
Vtrim4 trim4_src 0 0
Vtrim3 trim3_src 0 0
Vtrim2 trim2_src 0 0
Vtrim1 trim1_src 0 0
Vtrim0 trim0_src 0 0

.control
set num_threads=1
save outp outn sarp sarn done
let last = discard + 8
let tstop = (last + 0.48) * period
tran 0.2n $&tstop 0 0.5n
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let sar = v(sarn) - v(sarp)
let untrimmed_at = (discard + 1.47) * period
let trimmed_held_at = (discard + 6.904) * period
let trimmed_at = (discard + 7.47) * period
let step_at = (discard + 8.47) * period
meas tran hp7 find held_p at=$&trimmed_held_at
meas tran hn7 find held_n at=$&trimmed_held_at
meas tran sar0 find sar at=$&untrimmed_at
meas tran sar7 find sar at=$&trimmed_at
meas tran sar8 find sar at=$&step_at
meas tran done_at when v(done)=0.6 rise=1
let done_us = 1e6 * done_at
let sar_gain = (sar8 - sar7) / 0.1
let untrimmed_mv = 1000 * sar0 / sar_gain
let offset_mv = 1000 * sar7 / sar_gain
let held_offset_mv = 1000 * (hp7 - hn7) / 4
echo "done_us = $&done_us"
echo "sar_gain = $&sar_gain"
echo "held_offset_mv = $&held_offset_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "offset_mv = $&offset_mv"
echo "conversions = $&last"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
