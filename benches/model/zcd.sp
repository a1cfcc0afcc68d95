Hilt-Ramp model: zcd trip on a capacitor copy of the sampler's x network, at the stage's ramps
.option method=gear reltol=1e-4
.param cpx=6.4f cvb=56.6f xcm_low=0.595 xcm_high=0.594 plates=0.65
.param start_p=0 start_n=1.2 rate_p=3.3e6 rate_n=3.3e6 load=335f tmax=1n
.param sampled=0 scale=1 xcm={xcm_low}
.csparam vdd={vdd}
.csparam tmax={tmax}
.csparam rate_p={rate_p}
.csparam rate_n={rate_n}
.csparam xcm_low={xcm_low}
.csparam xcm_high={xcm_high}

* The stage's phases 450 ns early: ph_p at 40 ns, ph_t at 70 ns
Vdd vdd 0 {vdd}
Vph_p ph_p_src 0 pulse(0 {vdd} 40n 0.1n 0.1n 30n 2u)
Vph_t ph_t_src 0 pulse(0 {vdd} 70n 0.1n 0.1n 900n 2u)
Xbuf_p ph_p ph_p_src vdd 0 sg13g2_buf_2
Xbuf_t ph_t ph_t_src vdd 0 sg13g2_buf_2

* A ramp_source makes vbn as in the stage, its outputs on about the stage's load, so that
* the tail's turn-on kicks vbn as it does there.
Ibias vdd ibias 250n
Xbias ibias rail_p rail_n ph_p ph_t trip vbn vdd 0 ramp_source
Cload_p rail_p 0 {load}
Cload_n rail_n 0 {load}

* Outputs at vcmi until the precharge, then at their start levels less half the sampled
* difference, then ramping at the sources' mid-range rates. Since x starts balanced with
* the outputs at vcmi, xp crosses xn where outp - outn is zero, and the sampled
* difference only sets the trip time.
Vout_p outp 0 pwl(0 0.6 40n 0.6 40.5n {start_p - sampled/2} 70n {start_p - sampled/2}
+ 900n {start_p - sampled/2 + rate_p*scale*830n})
Vout_n outn 0 pwl(0 0.6 40n 0.6 40.5n {start_n + sampled/2} 70n {start_n + sampled/2}
+ 900n {start_n + sampled/2 - rate_n*scale*830n})

* x network of the sampler: C2 from each output, C1 to the joined bottom plates and their
* capacitance to ground, and the x nodes' own junctions and wiring. cvb and cpx are the
* sampler's switch junctions and plate and wiring loads at tt (cpx includes the stage's
* 3 fF of wiring on x); they only set how x's common mode divides.
XC2p xp outp cap_cmim w=7.07u l=7.07u
XC2n xn outn cap_cmim w=7.07u l=7.07u
XC1p xp plates cap_cmim w=7.07u l=7.07u m=4
XC1n xn plates cap_cmim w=7.07u l=7.07u m=4
Cplates plates 0 {cvb}
Cpx_p xp 0 {cpx}
Cpx_n xn 0 {cpx}

* x and the plates float, as in the stage. A resistor to a level, even 100 MOhm, carries
* nA of differential current over the ramp and moves the trip by mV at the output.
.ic v(xp)={xcm} v(xn)={xcm} v(plates)={plates}

* The operating point leaves the trip latch in either state, and that state moved the
* trip by 2.4 mV at the output, through vbn and x's common mode. The latch starts
* tripped, as the stage leaves it after the previous conversion.
.ic v(trip)={vdd} v(tripb)=0

* The arm latch is left in either state too, and less than 1 mV of change in xcm can flip
* it. Left low, it moved a trip 250 ns into the ramp by 0.4 mV on xp - xn. It starts
* armed, as every ph_t leaves it until ph_p.
.ic v(xdut.armed)={vdd} v(xdut.armed_b)=0

Xdut xp xn vbn ph_p ph_t 0 0 0 0 0 0 0 0 0 0 trip tripb vdd 0 zcd
* the rest of the stage's trip net: out_switch and wiring
Ctrip trip 0 7f

* Three trips: early and late at the stage's rates, each from the x common mode of its end
* of the range, and mid-range with both rates 15 % higher.
* Maximum step 1 ns: against 0.5 ns the output difference at the trip moved by at most
* 0.05 mV (tt).
.control
set num_threads=1
save outp outn xp xn trip
let half = vdd/2
let run = 0
while run < 3
  if run = 0
    alterparam sampled = -0.5
    alterparam scale = 1
    alterparam xcm = $&xcm_low
    let sampled = -0.5
    let scale = 1
  end
  if run = 1
    alterparam sampled = 0.5
    alterparam xcm = $&xcm_high
    let sampled = 0.5
  end
  if run = 2
    alterparam sampled = 0
    alterparam scale = 1.15
    let xcm_mid = (xcm_low + xcm_high)/2
    alterparam xcm = $&xcm_mid
    let sampled = 0
    let scale = 1.15
  end
  reset
  let stop = 110n + (vdd + sampled)/(scale*(rate_p + rate_n))
  tran 0.2n $&stop 0 $&tmax
  let out = v(outp) - v(outn)
  let xdiff = v(xp) - v(xn)
  let x_mean = (v(xp) + v(xn))/2
  meas tran trip_at when v(trip)=$&half rise=1 from=71n
  meas tran out_trip find out at=$&trip_at
  meas tran x_trip find xdiff at=$&trip_at
  meas tran x_common find x_mean at=$&trip_at
  let early = trip_at - 25n
  let late = trip_at - 15n
  meas tran out_early find out at=$&early
  meas tran out_late find out at=$&late
  meas tran x_early find xdiff at=$&early
  meas tran x_late find xdiff at=$&late
  let edge_mv = 1000*out_trip
  let trip_ns = 1e9*(trip_at - 70n)
  let slope = (out_late - out_early)/10n
  let ratio = (out_late - out_early)/(x_late - x_early)
  echo "edge_mv_$&run = $&edge_mv"
  echo "trip_ns_$&run = $&trip_ns"
  echo "slope_$&run = $&slope"
  echo "x_ratio_$&run = $&ratio"
  let x_mv = 1000*x_trip
  echo "x_trip_mv_$&run = $&x_mv"
  echo "x_common_$&run = $&x_common"
  let run = run + 1
end
echo "conversions = 3"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
