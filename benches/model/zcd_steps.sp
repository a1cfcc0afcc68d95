Hilt-Ramp model: zcd bank steps on xp - xn, code 0 and each bit alone, by one DC sweep
.param xcm=0.5 centre=-0.0155 unit=0.00092 points=61 spacing=0.0005
.csparam vdd={vdd}
.csparam points={points}
.csparam spacing={spacing}

* Tail on and the detector in its reset (ph_p high, ph_t low), which the pair and its
* load keep until the trip. A ramp_source makes vbn as in the stage.
Vdd vdd 0 {vdd}
Ibias vdd ibias 250n
Vph_p ph_p 0 {vdd}
Vph_t ph_t 0 0
Xbias ibias rail_p rail_n ph_p ph_t trip vbn vdd 0 ramp_source
Ctrip trip 0 7f

* The sweep of s visits code 0, a0 to a3, b0 to b3, half_a and half_b, each on a window
* of xp - xn centred where its step is expected, so one sweep finds every threshold.
Vs s 0 0
Bcode code 0 V = floor(v(s)/points + 1e-9)
Bpos pos 0 V = v(s) - points*v(code) - (points - 1)/2
Bexpect expect 0 V = centre + unit*(-(abs(v(code) - 1) < 0.5) - 2*(abs(v(code) - 2) < 0.5)
+ - 4*(abs(v(code) - 3) < 0.5) - 8*(abs(v(code) - 4) < 0.5) + (abs(v(code) - 5) < 0.5)
+ + 2*(abs(v(code) - 6) < 0.5) + 4*(abs(v(code) - 7) < 0.5) + 8*(abs(v(code) - 8) < 0.5)
+ - 0.5*(abs(v(code) - 9) < 0.5) + 0.5*(abs(v(code) - 10) < 0.5))
Bd d 0 V = v(expect) + spacing*v(pos)
Bxp xp 0 V = xcm + v(d)/2
Bxn xn 0 V = xcm - v(d)/2
Ba0 a0 0 V = vdd*(abs(v(code) - 1) < 0.5)
Ba1 a1 0 V = vdd*(abs(v(code) - 2) < 0.5)
Ba2 a2 0 V = vdd*(abs(v(code) - 3) < 0.5)
Ba3 a3 0 V = vdd*(abs(v(code) - 4) < 0.5)
Bb0 b0 0 V = vdd*(abs(v(code) - 5) < 0.5)
Bb1 b1 0 V = vdd*(abs(v(code) - 6) < 0.5)
Bb2 b2 0 V = vdd*(abs(v(code) - 7) < 0.5)
Bb3 b3 0 V = vdd*(abs(v(code) - 8) < 0.5)
Bha ha 0 V = vdd*(abs(v(code) - 9) < 0.5)
Bhb hb 0 V = vdd*(abs(v(code) - 10) < 0.5)

Xdut xp xn vbn ph_p ph_t a3 a2 a1 a0 b3 b2 b1 b0 ha hb trip tripb vdd 0 zcd

* A code's threshold is where the preamplifier's output crosses the mirror gate, found
* by linear interpolation between the sweep's points.
.control
set num_threads=1
let last = 11*points - 1
dc vs 0 $&last 1
let balance = v(xdut.preamp) - v(xdut.mirror)
let code = 0
while code < 11
  let first = code*points
  let k = 0
  let found = 0
  while k < points - 1
    let here = balance[first + k]
    let next = balance[first + k + 1]
    if here*next <= 0
      if found = 0
        let d0 = v(d)[first + k]
        let d1 = v(d)[first + k + 1]
        let zero = 1000*(d0 + (d1 - d0)*here/(here - next))
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 1
    echo "code_mv_$&code = $&zero"
  else
    echo "code_mv_$&code = outside"
  end
  let code = code + 1
end
echo "conversions = 0"
shell sh $ROOT/benches/harness/cputime.sh
.endc
.end
