StrongARM read: capacitance on each input gate while it tracks the SAR plate
.option method=gear reltol=1e-4

* cal high, ph_z high and ph_c low close the input switches onto the plates, so the
* gate node gp carries the pair, the switch and the parked switches' junctions. The
* gate is sampled on this when ph_c rises, and its kT/C is the comparator's own noise.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmo vcmo 0 0.6
Vcal cal 0 {vdd}
Vph_z ph_z 0 {vdd}
Vph_c ph_c 0 0
Vsarp sarp 0 dc 0.6 ac 1
Vsarn sarn 0 0.6
Xdut sarp sarn vcmo ph_z ph_c cal cmp vdd vss strongarm

.control
set num_threads=1
op
ac lin 1 1meg 1meg
let gate_ff = abs(imag(i(vsarp))) / (2 * pi * 1e6) * 1e15
echo "gate_ff = $&gate_ff"
echo "conversions = 0"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
