Hilt-Ramp model: what the SAR plates keep of a held result, out_switch and strongarm alone
.option method=gear reltol=1e-4
.param slope=3.2e6
.csparam vdd={vdd}
.param d0=0 d1=-0.6 d2=-0.3 d3=0 d4=0.3 d5=0.6 d6=-1.1 d7=1.1
.param t0={0u + 520n + (vdd + d0)/(2*slope)} t1={1u + 520n + (vdd + d1)/(2*slope)} t2={2u + 520n + (vdd + d2)/(2*slope)} t3={3u + 520n + (vdd + d3)/(2*slope)} t4={4u + 520n + (vdd + d4)/(2*slope)} t5={5u + 520n + (vdd + d5)/(2*slope)} t6={6u + 520n + (vdd + d6)/(2*slope)} t7={7u + 520n + (vdd + d7)/(2*slope)}

Vdd vdd 0 {vdd}
Vcmo_ref cmo_src 0 0.6
Rcmo cmo_src vcmo 2k
Ccmo vcmo 0 2p

* ph_p, ph_z and ph_c through kit buffers; cal low as in a pixel conversion
Vph_p p_src 0 PULSE(0 {vdd} 490n 0.1n 0.1n 30n 1u)
Vph_z z_src 0 PULSE({vdd} 0 475n 0.1n 0.1n 430n 1u)
Vph_c c_src 0 PULSE(0 {vdd} 920n 0.1n 0.1n 30n 1u)
Vcal cal 0 0
Xbuf_p ph_p p_src vdd 0 sg13g2_buf_2
Xbuf_z ph_z z_src vdd 0 sg13g2_buf_2
Xbuf_c ph_c c_src vdd 0 sg13g2_buf_2
Xbuf_trip trip trip_src vdd 0 sg13g2_buf_2

Xout sarp sarn vcmo ph_p trip vdd 0 out_switch
Xcmp sarp sarn vcmo ph_z ph_c cal cmp vdd 0 strongarm
Ccmp cmp 0 5f

* SAR capacitors as in the stage's harness, with the stage's wiring
Csar_p_wire sarp 0 2f
Csar_n_wire sarn 0 2f
Xsar_p sarp outp cap_cmim w=12.86u l=12.86u
Xsar_n sarn outn cap_cmim w=12.86u l=12.86u

* One held level a conversion (outp - outn at the trip), the first discarded. The outputs
* ramp from their rails and stop at the trip, and ph_z returns them to vcmi at 905 ns.
Vdrive_p outp_src 0 PWL(0 0.6 {0u+489n} 0.6 {0u+491n} 0 {0u+520n} 0 {t0} {slope*(t0-0u-520n)}
+ {0u+905n} {slope*(t0-0u-520n)} {0u+906n} 0.6 {1u+489n} 0.6 {1u+491n} 0 {1u+520n} 0
+ {t1} {slope*(t1-1u-520n)} {1u+905n} {slope*(t1-1u-520n)} {1u+906n} 0.6 {2u+489n} 0.6 {2u+491n} 0
+ {2u+520n} 0 {t2} {slope*(t2-2u-520n)} {2u+905n} {slope*(t2-2u-520n)} {2u+906n} 0.6 {3u+489n} 0.6
+ {3u+491n} 0 {3u+520n} 0 {t3} {slope*(t3-3u-520n)} {3u+905n} {slope*(t3-3u-520n)} {3u+906n} 0.6
+ {4u+489n} 0.6 {4u+491n} 0 {4u+520n} 0 {t4} {slope*(t4-4u-520n)} {4u+905n} {slope*(t4-4u-520n)}
+ {4u+906n} 0.6 {5u+489n} 0.6 {5u+491n} 0 {5u+520n} 0 {t5} {slope*(t5-5u-520n)}
+ {5u+905n} {slope*(t5-5u-520n)} {5u+906n} 0.6 {6u+489n} 0.6 {6u+491n} 0 {6u+520n} 0
+ {t6} {slope*(t6-6u-520n)} {6u+905n} {slope*(t6-6u-520n)} {6u+906n} 0.6 {7u+489n} 0.6 {7u+491n} 0
+ {7u+520n} 0 {t7} {slope*(t7-7u-520n)} {7u+905n} {slope*(t7-7u-520n)} {7u+906n} 0.6)
Vdrive_n outn_src 0 PWL(0 0.6 {0u+489n} 0.6 {0u+491n} {vdd} {0u+520n} {vdd}
+ {t0} {vdd-slope*(t0-0u-520n)} {0u+905n} {vdd-slope*(t0-0u-520n)} {0u+906n} 0.6 {1u+489n} 0.6
+ {1u+491n} {vdd} {1u+520n} {vdd} {t1} {vdd-slope*(t1-1u-520n)} {1u+905n} {vdd-slope*(t1-1u-520n)}
+ {1u+906n} 0.6 {2u+489n} 0.6 {2u+491n} {vdd} {2u+520n} {vdd} {t2} {vdd-slope*(t2-2u-520n)}
+ {2u+905n} {vdd-slope*(t2-2u-520n)} {2u+906n} 0.6 {3u+489n} 0.6 {3u+491n} {vdd} {3u+520n} {vdd}
+ {t3} {vdd-slope*(t3-3u-520n)} {3u+905n} {vdd-slope*(t3-3u-520n)} {3u+906n} 0.6 {4u+489n} 0.6
+ {4u+491n} {vdd} {4u+520n} {vdd} {t4} {vdd-slope*(t4-4u-520n)} {4u+905n} {vdd-slope*(t4-4u-520n)}
+ {4u+906n} 0.6 {5u+489n} 0.6 {5u+491n} {vdd} {5u+520n} {vdd} {t5} {vdd-slope*(t5-5u-520n)}
+ {5u+905n} {vdd-slope*(t5-5u-520n)} {5u+906n} 0.6 {6u+489n} 0.6 {6u+491n} {vdd} {6u+520n} {vdd}
+ {t6} {vdd-slope*(t6-6u-520n)} {6u+905n} {vdd-slope*(t6-6u-520n)} {6u+906n} 0.6 {7u+489n} 0.6
+ {7u+491n} {vdd} {7u+520n} {vdd} {t7} {vdd-slope*(t7-7u-520n)} {7u+905n} {vdd-slope*(t7-7u-520n)}
+ {7u+906n} 0.6)
Vtrip trip_src 0 PWL(0 0 {t0} 0 {t0+0.1n} {vdd} {1u+490n} {vdd}
+ {1u+490.1n} 0 {t1} 0 {t1+0.1n} {vdd} {2u+490n} {vdd} {2u+490.1n} 0 {t2} 0 {t2+0.1n} {vdd}
+ {3u+490n} {vdd} {3u+490.1n} 0 {t3} 0 {t3+0.1n} {vdd} {4u+490n} {vdd} {4u+490.1n} 0 {t4} 0
+ {t4+0.1n} {vdd} {5u+490n} {vdd} {5u+490.1n} 0 {t5} 0 {t5+0.1n} {vdd} {6u+490n} {vdd} {6u+490.1n} 0
+ {t6} 0 {t6+0.1n} {vdd} {7u+490n} {vdd} {7u+490.1n} 0 {t7} 0 {t7+0.1n} {vdd})
Rdrive_p outp_src outp 100
Rdrive_n outn_src outn 100

* Maximum step 0.5 ns: against 0.25 ns the held and kept levels moved by at most 5 uV and
* the opening of the joining switch by 1 ps (tt).
.control
set num_threads=1
save v(outp) v(outn) v(sarp) v(sarn) v(trip) v(xout.join_b)
tran 0.1n 9u 0 0.5n
let held_p = v(outp) - v(sarp)
let held_n = v(outn) - v(sarn)
let k = 1
while k < 8
  let when = (k + 0.904)*1u
  let after = (k + 1.47)*1u
  meas tran hp find held_p at=$&when
  meas tran hn find held_n at=$&when
  meas tran sp find v(sarp) at=$&after
  meas tran sn find v(sarn) at=$&after
  let h = hp - hn
  let s = sn - sp
  echo "held_$&k = $&h"
  echo "kept_$&k = $&s"
  let k = k + 1
end
* The held result is fixed once the joining switch opens, since the plates then float
* together and later moves of the outputs reach both sides of the SAR capacitors.
let mid = vdd/2
meas tran trip_at when v(trip)=$&mid rise=1 from=3500n to=3990n
meas tran join_at when v(xout.join_b)=$&mid rise=1 from=3500n to=3990n
let freeze_ns = 1e9*(join_at - trip_at)
echo "freeze_ns = $&freeze_ns"
echo "conversions = 8"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
