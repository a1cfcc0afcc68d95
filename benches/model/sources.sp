Hilt-Ramp model: ramp_source current over the whole swing into the stage's load, and its stop
.option method=gear reltol=1e-4
.param load=360f
.csparam load={load}
.csparam vdd={vdd}

Vdd vdd 0 {vdd}
Ibias vdd ibias 250n

* Phases through kit buffers, ph_t as in the stage. ph_p is also high for the first 2 ns, so
* the operating point starts from refreshed source gates. Conversions 0 and 1 trip at 885 ns,
* after both outputs have run out of room; conversion 2 trips at 700 ns, mid-range.
Vph_p p_src p_power_up PULSE(0 {vdd} 490n 0.1n 0.1n 30n 1u)
Vph_p_power_up p_power_up 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
Vph_t t_src 0 PULSE(0 {vdd} 520n 0.1n 0.1n 370n 1u)
Vtrip trip_src 0 PWL(0 0 885n 0 885.1n {vdd} 1490n {vdd} 1490.1n 0 1885n 0 1885.1n {vdd}
+ 2490n {vdd} 2490.1n 0 2700n 0 2700.1n {vdd})
Xbuf_p ph_p p_src vdd 0 sg13g2_buf_2
Xbuf_t ph_t t_src vdd 0 sg13g2_buf_2
Xbuf_trip trip trip_src vdd 0 sg13g2_buf_2

Xdut ibias outp outn ph_p ph_t trip vbn vdd 0 ramp_source
Ctrip trip 0 15f

* each output on the load that the sampler deck measured in the stage, current sensed
Vload_p outp load_p 0
Vload_n load_n outn 0
Cload_p load_p 0 {load}
Cload_n load_n 0 {load}

* Maximum step 1 ns: against 0.5 ns the currents moved by at most 0.02 nA and the stop at
* the joining switch's opening by 0.01 ns (tt).
.control
set num_threads=1
save v(outp) v(outn) v(trip) i(Vload_p) i(Vload_n)
tran 0.1n 2910n 0 1n

meas tran begin_p find v(outp) at=1520n
meas tran begin_n find v(outn) at=1520n
echo "start_p = $&begin_p"
echo "start_n = $&begin_n"

* Current into each load on a vdd/24 grid of each output's travel from its rail, second
* conversion. The grid stops at 5/6 of the swing, which both outputs pass within ph_t.
let k = 0
while k < 20
  let level = vdd*(k + 1)/24
  let falling = vdd - level
  meas tran at_p when v(outp)=$&level rise=1 from=1521n to=1889n
  meas tran ip find i(Vload_p) at=$&at_p
  meas tran at_n when v(outn)=$&falling fall=1 from=1521n to=1889n
  meas tran in find i(Vload_n) at=$&at_n
  let current_p = 1e6*ip
  let current_n = 1e6*in
  echo "current_p_$&k = $&current_p"
  echo "current_n_$&k = $&current_n"
  let k = k + 1
end

* stop after a trip mid-range
let mid = vdd/2
meas tran trip_at when v(trip)=$&mid rise=1 from=2600n to=2800n
meas tran p_trip find v(outp) at=$&trip_at
meas tran n_trip find v(outn) at=$&trip_at
let before = trip_at - 2n
meas tran ip_trip find i(Vload_p) at=$&before
meas tran in_trip find i(Vload_n) at=$&before
* what each output has moved from the trip, as the time at its current before the trip
let k = 0
while k < 16
  let after = trip_at + 0.5n*(k + 1)
  meas tran p_after find v(outp) at=$&after
  meas tran n_after find v(outn) at=$&after
  let stop_p_ns = 1e9*(p_after - p_trip)*load/ip_trip
  let stop_n_ns = 1e9*(n_trip - n_after)*load/in_trip
  echo "stop_p_ns_$&k = $&stop_p_ns"
  echo "stop_n_ns_$&k = $&stop_n_ns"
  let k = k + 1
end
echo "conversions = 3"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
