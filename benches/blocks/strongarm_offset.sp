StrongARM offset: a rising staircase of sarp - sarn on the SAR plates, one decision a step, cal high

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* The offset is the level, referred to the SAR plates, at which the decision turns
* from low to high: the midpoint of the last low step and the first high one. The
* staircase runs from -6 to +6 mV in 0.25 mV steps, 49 decisions, each after ph_z
* with the stage's read window, so the read's charge sharing and injection count. An
* offset outside the staircase gives no flip and is printed as 1000 mV.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhalf half 0 {vdd/2}

* vcmo reference
Vcm cm_src 0 0.6
Rcm cm_src vcmo 2k
Ccm vcmo 0 2p

* cal, ph_z and ph_c through kit buffers
Vcal cal_src 0 {vdd}
Vph_z ph_z_src 0 PULSE({vdd} 0 475n 0.1n 0.1n 430n 1u)
Vph_c ph_c_src 0 PULSE(0 {vdd} 920n 0.1n 0.1n 30n 1u)
Xbuf_cal cal cal_src vdd vss sg13g2_buf_2
Xbuf_z ph_z ph_z_src vdd vss sg13g2_buf_2
Xbuf_c ph_c ph_c_src vdd vss sg13g2_buf_2

* sarp - sarn in mV, one step a decision, changed at 100 ns of each period
Blevel level 0 V = -6 + 0.25*floor((time - 100n)/1u + 1)
Bplate_p plate_p 0 V = 0.6 + 0.5e-3*v(level)
Bplate_n plate_n 0 V = 0.6 - 0.5e-3*v(level)

* SAR plates: 250 fF each against the outputs held at vcmi; the 100 kOhm settles each
* step long before ph_z and is slow against the 15 ns read, so the plates float
* through the read and the decision as they do in the stage.
Rplate_p plate_p sarp 100k
Rplate_n plate_n sarn 100k
Vout vout 0 0.6
XCsar_p sarp vout cap_cmim w=12.86u l=12.86u
XCsar_n sarn vout cap_cmim w=12.86u l=12.86u

Xdut sarp sarn vcmo ph_z ph_c cal cmp vdd vss strongarm
Ccmp cmp 0 5f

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
