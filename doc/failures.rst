Design failures
===============

Each entry is a failure met while building the first cut, with its cause and the fix
now in the design. The block benches named are in ``benches/blocks``; the stage
benches are in ``benches``.

StrongARM followed its last decision
------------------------------------
With 0.5 mV on its inputs, the comparator gave the same answer for both signs. Its
decision nodes drove the set-reset latch directly, and the latch's gates load the two
nodes differently in each of its states, so the next decision leaned toward the last
one. Equal inverters now sit between the decision nodes and the latch. It resolves
0.2 mV of either sign at tt.

Stage ramped at half its rate after power-up
--------------------------------------------
The first conversions of the stage ramped at 3 to 5 V/us instead of 7 V/us. The ramp
source holds its bottom gates on capacitors that are joined to the mirror only during
ph_p (or while ph_t and trip are both low), and the detector's trip latch came out of
the operating point set, which left those gates floating. The testbenches now start
with ph_p high and ph_z low for 2 ns, the state after the first ph_p of a running
chip, so the operating point is a reset one. This mends the benches, not the circuit:
a stage that powers up with its trip latch set still refreshes those gates for only
30 ns per conversion, and how many conversions it needs before its ramp current is
right has not been measured yet.

Each conversion remembered the last one
---------------------------------------
Three conversions at 0 V input read 10, 25 and 19 mV depending on what came before.
While the detector's tail is off, its pair's source and drains floated and drifted
between the two top-plate lock instants (230 ns and 470 ns), and the pair's gate
charge locked a differential error that followed the previous trip time. The source
and both drains are now parked at vdd whenever the tail is off. The same three
conversions now read 14.3, 14.6 and 14.7 mV (untrimmed offset).

Joining switch too resistive at ss_cold
---------------------------------------
A plain transmission gate between the C1 bottom plates measured 74 kOhm at 0.55 V
at ss_cold, so the ramp current through it left an offset that moved with the pixel
level. The joining switch is now one NMOS with a bootstrapped gate, 127 to 168 Ohm
over 0.3 to 1.0 V at ss_cold.

Output switch injected a differential charge
--------------------------------------------
A single even-finger joining device between sarp and sarn injected -0.06 mV of
systematic differential error, because its two terminals see different diffusion.
It is now two mirrored halves, under 0.003 uV.

Ramp sources kicked their own mirror
------------------------------------
Starting and stopping the sources swings their long bottom devices between
saturation and triode, which kicked the mirror gate by about 30 mV for about 200 ns.
The bottom gates are now sampled on their own capacitors and joined to the mirror
only while the current is dumped during ph_p.

Detector delay of 10 ns
-----------------------
With a plain current-mirror load the preamplifier's output slewed from the rail and
the crossing-to-trip delay was about 10 ns. Side b of the load now mixes mirror and
diode fingers, which holds the preamplifier gain near 10 and the delay near 6 ns.

Detector threshold moved with the trip time
-------------------------------------------
Two ideal ramps of the same rate, one starting at -130 mV and one at -330 mV, tripped
3.3 mV apart on xp - xn, which bent the stage's transfer curve. Turning the tail on at
ph_p kicks vbn, which then recovers over about 200 ns, so a late crossing saw another
tail current (and another threshold) than an early one. The tail gate now follows vbn
while ph_t is low and is held on its own 150 fF capacitor through the ramp. The two
ramps now trip 1.2 mV apart, and that part depends only on the starting overdrive.

Calibration ended a conversion early
------------------------------------
In the stage testbenches the search raised done after four conversions and ended on a
wrong code. The logic bridges had an unknown band between two thresholds, and each
clock edge that passed through it reached the co-simulated logic as two rising edges
(0 to X, then X to 1). The bridges now have one threshold at vdd/2.

StrongARM offset of about 10 mV with mismatch
---------------------------------------------
Over five mismatch samples the calibration ended up to 16 mV off, because the
StrongARM misread inputs of 35 mV. With its gates on the input switches during the
strobe, the latch's kickback settled through two mismatched switch resistances. The
gates are now held on their own capacitance from the rise of ph_c (the switches open
two gate delays before the strobe), and the pair is wider and shorter (20 um by 1 um).
The comparator's offset is now within 3 mV over five samples, and the trimmed offset of
the stage within 2 mV at every corner.

Output switch opened after ph_z on a forced trip
------------------------------------------------
With its first delay of 5 to 7 ns, the output switch opened after ph_z (905 ns) had
started to pull the outputs toward vcmi, whenever the trip was forced at the end of
ph_t. The delay capacitor is now 25 fF, for 2.4 ns at tt and 3.2 ns at ss_cold, still
more than five time constants of the switch.
