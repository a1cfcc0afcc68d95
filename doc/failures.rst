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
a stage that powered up with its trip latch set still refreshed those gates for only
30 ns per conversion. The startup bench now measures it with the supply ramped and no
forced reset, and the gates follow the mirror whenever ph_t is low (entries on the
held gates below).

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

Output cascodes conducted backwards after the stop
--------------------------------------------------
The top of the range read 2.4 mV low at ss_cold, and at ss, 85 C, 1.08 V the output
moved by +3.0 mV mid-range but -1.7 mV at the top between the trip and the hold. When a
source stopped, its park device pulled the output cascode's source to the opposite
rail while the cascode's gate stayed biased, so near the end of the range the cascode
conducted from the park into the output. The park devices of the two output cascodes
are gone. A stopped cascode now cuts itself off in the forward direction, and the move
between trip and hold is a constant 12.6 to 13.0 mV over the range at ss_cold, which
the calibration trims with the offset.

Switched cascode gates kicked the outputs
-----------------------------------------
The first attempt at the fix above pulled the output cascodes' gates to their rails
when a source stopped. The gate-drain overlap of the wide cascodes kicked each output
by about 8 mV at the stop, and at each start the gates shared charge with the bias
lines and slowed the ramp's first 100 ns, which moved the gain to 4.044 at ss_cold. The
gates are on their bias lines again.

Forced trip opened the output switch after ph_z
-----------------------------------------------
At ss, 85 C, 1.08 V a pixel beyond the range, tripped by the fall of ph_t at 900 ns,
opened the output switch at 904.9 ns, after ph_z had started to pull the outputs to
vcmi, and the SAR kept 0.38 of the held result instead of 0.93. The benches read the
held result at 904 ns and could not see it. ph_t now ends at 890 ns, 15 ns before ph_z,
and the benches also read the SAR plates after ph_z.

Transients stopped with a time step too small
---------------------------------------------
With a 1 ns maximum step, three of fourteen mismatch samples of a calibration probe at
ff_hot, and one run at tt, stopped near the trip of a conversion with the input shorted,
where both outputs pass vcmi just as the detector fires ("timestep too small", trouble
with node vcmi). Raising the Newton iteration limit did not help, and tighter absolute
tolerances moved the failure to another run. Every stage bench now steps at 0.5 ns at
most, with which the failing runs complete. The short benches of the drawn core (zcd and
ramp_source) keep 1 ns, because a convergence run of both at 0.5 ns on the extracted
core of 5eeb435 moved no figure by more than 0.01 mV or 0.01 % at tt, ss_cold and
ff_hot (trim steps 0.763 against 0.765 mV and slope change 0.937 against 0.930 % at the
worst), and their inputs never short the detector.

Calibration nulled another offset than the conversion's
-------------------------------------------------------
With the input shorted, conversions with cal high read about 1.1 mV (input-referred)
above conversions through the column switches at ff_hot, and 0.85 mV at tt, over eleven
mismatch samples, so the search left that much behind. With the StrongARM's input
switches held open the difference at tt fell to 0.22 mV: the comparator's input pair
was joined to the SAR plates from the start of every calibration conversion and loaded
them through the hold. The StrongARM now reads the plates only from ph_z to ph_c, and
its gates are parked at vcmo outside the read and the decision.

Drawn detector nearly doubled its delay
---------------------------------------
The first zcd layout put 73 fF of wiring on the preamplifier's output and moved the
detector's threshold at the trip by 13 mV on xp - xn. Facing rows now share channels,
preamp, sense, xp and xn have empty neighbouring tracks, and the tracks are as narrow
as the rules allow, which leaves 38.5 fF on preamp. The drawn detector still trips
after 11.4 ns instead of 6.8 ns at tt (zcd block bench) and its threshold sits 5.6 mV
higher, which the calibration absorbs. The longer delay halves the bandwidth over
which the preamplifier's noise is integrated, so the noise estimate fell.

Unshielded join track beside the SAR plates
-------------------------------------------
An early out_switch routing coupled the hold switches' gate tracks 0.7 fF more to
sarp than to sarn, which left 0.97 mV of differential error on the SAR plates at
ss_cold when the switch opened. sarp and sarn now run between two vcmo shields over
their whole length, for 0.03 to 0.05 mV. The planted layout fault brings a gate track
back beside sarp.

Slow start-up of the ramp sources
---------------------------------
After the supply ramps up with no forced reset, the held result takes 13 to 15
conversions to settle within 0.5 mV. The sources' bottom gates sit on their own
capacitors and are joined to the mirror only during ph_p, and each 30 ns refresh closes
only about a third of the remaining error, because the bottom gates (about 750 fF)
share their charge with the mirror's much smaller gate node. A four times larger
mirror decoupling capacitor was tried and gained little (11 conversions at tt), because
the mirror itself then settles more slowly. The stage's user discards the first 17
conversions after power-up (startup row).

Drawn detector carried the last conversion into the next
--------------------------------------------------------
With the drawn zcd the same level read 3.1 mV higher after the +0.5 V end of the range
than after the -0.5 V end at ss_cold, against -0.4 mV on the schematic, and the
linearity bench failed at every corner. xp locks at 230 ns while xn still holds the
last conversion's level until its own reset at 250 ns, and the layout coupled the two
by 1.34 fF where they share a routing channel under the input pair. A vss track now
runs between them (0.51 fF), and the memory figure is +0.27 mV with the whole core
extracted.

Calibration ran out of span at ss_cold
--------------------------------------
With the drawn detector the untrimmed offset at ss_cold rose to +17 to +19 mV, and
the trimmed offset ended at +1.8, +2.3 and +3.8 mV in three mismatch samples: the
search had reached the end of bank b. The longer delay of the drawn detector raised
its threshold at the trip by 5.3 to 6.3 mV over the corners, and the built-in centre
had been sized for the schematic's delay. The centre's fingers are now 0.49 um wide
instead of 0.3 um.

Operating point failed at ss_cold
---------------------------------
Two mismatch samples of the offset bench at ss_cold found no operating point, neither
by gmin and source stepping nor by the transient fallback, and their runs were lost.
More iterations, more gmin steps, a larger gmin and tighter pivoting did not help, and
a 1 TOhm shunt from every node to ground helped one sample but not the other. A
10 GOhm shunt (ngspice's rshunt option) lets the operating point of all fifteen offset
samples converge directly. It draws 0.1 nA at 1 V. On the floating top plates it
droops xp for 240 ns longer than xn before the crossing, about 0.05 mV input-referred,
a constant that the calibration removes. The shunt is set in the stage's configuration
only: the drawn blocks' own benches converge without it, and on the ramp source's bench it
raised the slope change at the ends of the range by 0.1 to 0.15 points. The stage now
uses 300 GOhm, with which the same fifteen operating points converge (Design review, E9).

SAR plates leaked through the open output switch at 85 C
--------------------------------------------------------
At ff, 85 C, 1.08 V an in-range result moved by 0.85 mV on the SAR plates in the
75 ns after ph_z, and a clipped one lost 93 mV (``benches/crossed``). After ph_z the
high plate sits only about 0.12 V below vdd, and the off pMOS of the joining and hold
switches, gate at vdd, leaked through their channels, most of it in the joining pair.
A stack with a held middle node would not help, because the device at the plate keeps
the same gate margin. The hold and joining pMOS are now 0.26 um long instead of
0.13 um, which gives about nine times more conductance for the same leak, and the
joining pair is 6 um a half instead of 8 um. The in-range move at that corner is now
0.16 mV and the clipped loss 9.7 mV.

Longer joining pMOS lifted the plates' common mode
--------------------------------------------------
A 1 um joining pMOS leaked less still, but its channel charge at the opening raised
the plates' common mode by 156 mV, which brought the high plate nearer vdd and made
the leak worse (2.6 mV). The length stays at 0.26 um.

Linearity read while the stage was still settling
-------------------------------------------------
With the core extracted the inl row read 3.84 mV at tt and 3.36 mV at ss_cold, a bow
with the middle of the range high. The bench discarded one conversion after the
operating point, but from there the ramp sources' sampled gates take about ten
conversions to reach their periodic state (see the start-up entry above). At tt with
0 V at the input, the held result rose from 28.1 mV in conversion 1 to 32.3 mV in
conversion 12, and vgn crept up by 3.2 mV with it. The jumping order reads both ends
of the range in conversions 1 and 3 and the middle levels later, so the end-point fit
turned the creep into a bow of 3.8 mV, the size of the miss. The gain, linearity and
2 MS/s benches now discard ten conversions at 0 V, and the linearity figure is taken
from what the SAR plates keep after ph_z. A run at tt and ss_cold with the core
extracted then read 0.47 and 1.08 mV (1.09 and 1.94 mV on the held result before ph_z,
which also carries the outputs' drift after the output switch has opened, and which
the SAR does not keep). The memory figure became +0.98 mV at both corners, where the
creep had hidden it (-0.34 and -0.15 mV before).

Bank b's trim step grew too large when hot
------------------------------------------
On the drawn zcd, one step of bank b read 1.42 mV on xp - xn at ff_hot against the
1.24 mV that the offset budget leaves. The step is n kT/q of the pair times the bank's
share of the side current, so it grows about 1.5 times from -20 to 85 C, and bank b
had been sized near the top of its window. Its fingers keep load_b's 0.3 um width and
the step is now set by their length (1.3 um, half step 2.6 um), which centres it
(0.73 to 1.14 mV over all eleven corners, extracted). Wider fingers looked flat from
ss_cold to ff_hot, but only because the width effect follows the process corner, and
they spread the crossed corners to 1.75 times. A step that really tracks the pair
would need a trim current proportional to 1/T or a trim in the voltage domain.

Wider array slowed the detector
-------------------------------
The longer bank b fingers needed a 3.9 um slot instead of 3.6 um, and the first
drawing put preamp's Metal4 line beside bank_a2, which raised the threshold at the
trip by 0.6 mV (about 0.5 ns more delay). The lines of the delay-setting nets (preamp,
sense, xp and xn) now keep a free pitch on both sides, as their tracks do, and preamp
is back at 38.7 fF.

Drawn bank a read a smaller step in the wider array
---------------------------------------------------
In the wider array bank a's extracted step fell by about 5% (0.756 to 0.719 mV at
ss_cold). We did not find the cause. Its fingers went from 0.38 to 0.4 um, which
restores the step.

Offset read on the held result before ph_z
------------------------------------------
A sweep of the offset bench over twenty mismatch samples at ff_hot ended three samples
above 2.5 mV (+4.19, +2.77 and +2.50 mV) and left a mean of about +1.5 mV after trim.
The bench read the held result (outp - sarp) - (outn - sarn) before ph_z and divided
it by 4, but the calibration nulls what the StrongARM reads, the SAR plates after
ph_z, and those sit on a line with a pedestal of about -5 mV against the held result
(inl and frame benches), about 1.5 mV input-referred. The bench now reads the SAR
plates after ph_z and refers them to the input through the gain to the plates, taken
from one more conversion at +100 mV. At tt with the nominal draw the same calibration
reads -0.13 mV this way and +1.36 mV on the held result. The twenty-sample sweep has
not been run again with the new bench. The calibration bench checked its trimmed
offsets the same way and failed the clean-clone run of 6fbe4ac at ff_hot (2.50 mV on
the held result against 2.5, so 99 cycles); it now reads the plates too, from one
more conversion at +100 mV.

Frame bench read the sampler's bootstrap as idle supply
-------------------------------------------------------
At ss_cold the frame bench failed with beyond_ok = 0: the supply it took as idle,
averaged from 912 to 918 ns, read 33 to 42 uA from sample to sample instead of about
1 uA, and a beyond-range sample came out 2.5 uA above the in-range ones. When ph_z
ends the sampler's joining phase, its bootstrap recharges while its gate is still
pulled down through the off cascode, and at ss_cold that contention draws about
75 uA from 906 to 916 ns (probe with the sampler's supply split by device group). The
window sat inside it, so a tail left burning after a forced trip would have hidden
under it too. The window is now 930 to 950 ns. The contention itself cost about
0.7 pC a conversion at ss_cold, and it is now mended (next entry).

Bootstrap recharged into its own pull-down
------------------------------------------
A probe with a sense source in every bootstrap device showed the path. When join fell
at ph_z, boot_off pulled the joining switch's gate down while boot_top was still
connected to it, because boot_ctl could only be raised by boot_ctlu, whose gate is
boot_gate itself. Once boot_gate was a threshold below vdd, boot_chg turned on and fed
boot_off through boot_top until boot_ctlu had lifted boot_ctl, 72 uA for about 5 ns at
ss_cold. A pMOS from vdd to boot_ctl, gated by join, now raises boot_ctl as join falls,
so that boot_top is cut off the gate before it is pulled down. The sampler's block
bench now prints the sampler's own supply around each fall of join:

======== ================================ ===============================
corner   largest current 1 to 29 ns after  charge from 895 to 935 ns
         the edge, before / after (uA)     before / after (fC)
======== ================================ ===============================
ss_cold  75.9 / 9.1                        699 / 73
tt       97.9 / 3.0                        203 / 87
ff_hot   8.1 / 0.11                        176 / 108
======== ================================ ===============================

What is left after the change is the recharge of boot_top and the phase buffers. The
joining switch's drive (boot_gate - bp) is unchanged, 0.942 V at ss_cold.

StrongARM's latch mismatch moved the calibration's null
-------------------------------------------------------
In the clean-clone run of 6fbe4ac the trimmed offsets on the SAR plates reached
-2.10 mV (ff_hot, sample 4) and -1.55 mV (tt, sample 3), against 2.5 mV, and several
searches kept code 0 with more than a trim step of offset in front of them. A probe
of those two runs that printed the plates and the StrongARM's decision at every
conversion showed where: at ff_hot, sample 4, the comparator took -2.16 mV on the
plates for the same side as +0.35 mV, and at tt, sample 3, -1.62 mV; both searches
stopped a code or two short. Two other terms were measured with a probe that drives
cal directly at a fixed code (ten conversions, then cal and column conversions in
turn): the cal path reads -1.47, -0.85 and +1.33 mV on the plates against the column
path (tt nominal, tt sample 3, ff_hot sample 4), at most 0.4 mV input-referred, and
the ramp sources' start-up creep moves the plates by +6.6 to +6.9 mV over the first
ten conversions, of which about 1 mV (0.3 mV input-referred) comes after the
search's last decision. The StrongARM's own offset was the large term: a block bench
(benches/blocks/strongarm_offset.sp, a staircase on floating SAR plates with the
stage's read window) gave a sigma of 2.3 mV on the plates over twelve samples at tt,
-4.4 mV at worst, 1.3 mV input-referred. With the same seeds, the cross-coupled pairs
at four times the area halved every sample, and the input pair at four times the
area made sample 3 worse (-4.4 to -5.9 mV), because its gates take a larger share of
the plates' charge when the read starts. The latch devices are now 16 x 0.6 um (9.6
um2, eight times the area): over ten samples at tt the offset is 1.05 mV sigma and
-2.13 mV at worst on the plates, where the input pair's own share is now about as
large as the latch's, and the decision takes 13.2 ns after the strobe at ss_cold
(4.2 ns before) and 7.5 ns at ff_hot, inside the 30 ns strobe. A row of the project's
own (strongarm_offset) holds the offset within 3.3 mV on the plates, 1 mV
input-referred, over ten samples at each corner.
With the larger latch (commit dbd7deb) the offset sweep at ff_hot ended samples 1 to 3
exactly as before (-1.41, -0.91, -0.79 mV) and sample 4 at -0.11 mV instead of -2.10;
with samples 5 and 6 at -1.01 and -1.65 mV the trimmed offsets still leaned about
1 mV negative. That sweep was stopped after six samples, when the next term was found.

Calibration path narrower than the column path
----------------------------------------------
A probe of the decisions at ff_hot, sample 1, showed the comparator deciding right
at every step, and the search still leaving -1.41 mV: half a trim step (0.67 mV at
ff_hot) plus a calibration conversion that read about 1.1 mV higher on the SAR plates
than a column conversion at the same code. The alternating probe (ten conversions,
then cal and column conversions in turn, code 0, ff_hot, sample 4) put the cal path
1.27 mV above the column path, and the same with the pixel's reset level moved to vcmi
(0.6 V instead of 0.65 V), so the level the plates sample was not the cause. With the
cal switches (1 and 2 um, a quarter of the col switches) made the same devices as the
col switches, the difference fell to -0.05 mV. The bottom plates are sampled through
equal switches in both paths now, driven by equal gates.

Output switch coupled the SAR plates in layout
----------------------------------------------
The drawn out_switch passed on to the SAR only 0.847 of the held result, against
0.929 on the schematic. The joining devices' sarp and sarn columns alternate, and
their straps ran side by side on one layer up to two plate tracks 0.22 um apart,
which put 10.25 fF between the plates and 5 fF on vcmo. A coupling between the plates
counts twice in the differential load, so this cost more than the 250 fF capacitors
could carry. The plate tracks are now a free track apart and a free track from each
shield, and in each joining device the columns of one plate go up on the other metal
layer. Which plate changes layer is mirrored between the two halves. When the change
was made on the same plate in both halves, the gate straps (Metal4 for the nMOS,
Metal2 for the pMOS) saw more of one plate, and the held error went from -0.03 to
+0.95 mV. The extraction now gives 5.0 fF between the plates and 2.5 to 2.7 fF to
vcmo. The share on the clipped-output testbench (out_switch and SAR capacitors only)
went from 0.850 to 0.886 at tt and from 0.837 to 0.876 at ff_hot, still short of 0.90.

Most of the 5.0 fF left came from the joining devices' straps, one a column, which still
ran side by side up to the tracks, and from the two plate tracks running the whole row.
The two joining halves of each row are now wired as one comb. The columns of the plate at
the left end sit on a Metal2 bar just inside the channel edge and those of the other
plate on a Metal2 bar just inside the rail edge, and each plate leaves the pair on one
strap from its own end. The sarn hold switches moved left of the pair and the sarp ones
right of it, so the sarn track runs only to the left and the sarp track only to the
right, and no plate strap crosses the other plate's track. The extraction now gives
2.56 fF between the plates and 2.2 to 2.5 fF to vcmo, and the equivalent load of each
plate fell from about 15.7 to 10.2 fF. The share on the clipped-output testbench is
0.903 at tt, 0.910 at ss_cold and 0.895 at ff_hot, and the frame testbench on the
stage with the core extracted gives 0.898 at tt. What is left between the plates is
almost all in the devices themselves, where the Metal1 columns of sarp and sarn face
each other across every finger, about 20 um of them. A Metal1 bar outside the rail edge
instead of the Metal2 bar over the fingers saved only 0.12 fF and put more on the rails,
and a vcmo shield between the old plate tracks took 0.85 fF off the plates' coupling but
added 3.3 fF to vcmo. Reaching 0.90 at ff_hot needs about 2 fF less on each plate, which
only less diffusion on the plates can give, such as odd finger counts in the joining
devices or a narrower joining pMOS.

The joining devices were then halved, the nMOS from 4 to 2 um and the pMOS from 6 to
3 um a half. The joining switch only has to carry the ramp's differential current
through the SAR capacitors, and at ss_cold the halved pMOS still settles it in 0.63 ns,
5.6 time constants before the switch opens, with a 2.5 mV drop while the ramps run
(out_switch block bench). The share on the clipped-output testbench rose to 0.925 at
tt, 0.931 at ss_cold and 0.919 at ff_hot, more than the plates' wiring alone had given,
because each plate lost about half of its junction capacitance.

Clipped pixel's plates leak through the open switch at 85 C
-----------------------------------------------------------
A clipped pixel leaves the outputs at the rails, and when ph_z returns them to vcmi
the plates land at or past the opposite rails. At ff_hot the low plate goes to about
-0.06 to -0.12 V, while the high plate stays about 0.13 V below vdd, because vcmo
(0.6 V) sits under the middle of a 1.32 V supply. Each nMOS on the low plate then has
its gate at vss and its source at the plate, so its Vgs is slightly positive. With the
plates pinned at 1.26 and -0.06 V an operating point gave 18 nA in each joining nMOS,
5.7 nA in the hold nMOS and about as much in the StrongARM's input nMOS, against 0.4 nA
or less in any pMOS (schematic). The budget for 5 mV over the SAR's 570 ns hold is
about 2 nA. In the frame at ff_hot the -300 mV pixel's plates lost 109 mV by 470 ns of
the next period and the +300 mV one's 22 mV.

Every device on the plates is now a pMOS. The output switch's hold and joining
switches and the StrongARM's input switches lost their nMOS, and the drawn switch its
nMOS row. Those nMOS carried under 1% of the switch current at vcmo at ss_cold, so the
drop and time constant there stay at 2.55 mV and 0.65 ns (out_switch block bench).
At tt and ff_hot the switches are slower than before but still faster than at ss_cold.
With no nMOS to cancel it, the pMOS channel charge lifts the plates' common mode at the
opening by 18 to 32 mV.

The frame at ff_hot with the core extracted (commit 650cc44) now gives the figures below.
The figures before come from the clean-clone run of b5a10a9 in the README, the drift and
kept_off_mv from the frame run alone on b39c7b4 with the halved joining devices.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - plates' drift of the -300 mV pixel, 915 ns to 470 ns of the next period
     - 109 mV
     - 1.24 mV
   * - kept_off_mv
     - 112.9
     - 5.21
   * - sar_ratio
     - 0.913
     - 0.946
   * - cm_error_mv
     - 67.2
     - 50.4
   * - switch_margin_ns
     - 29.4
     - 29.6

At tt and ss_cold the same commit gives error_mv 3.58 and 5.16, kept_off_mv 1.73 and
2.22, sar_ratio 0.950 and 0.953, and switch_margin_ns 11.9 and 10.67.

kept_off_mv is still 0.21 mV over the 5 mV gate, so error_mv reads 999 at ff_hot. That
error is no longer on the plates. The -300 mV pixel's outputs move after the switch has
opened (outp from 0.028 to 0.116 V, outn from 1.384 to 1.272 V by 904 ns), and the
held result that the bench reads at 904 ns carries about 1 - 0.946 of that move.
Against the held result at the opening, both clipped samples are within 0.93 mV of the
line through the in-range samples (the same deck run again with its waveforms saved,
identical figures).

The outputs' move came from the ramp source's drain dummies. Each had its far
diffusion on the opposite rail and its gate on its own rail, which keeps it hard off
while its output ramps but not while the output sits at its precharge rail, as it
does after a pixel clipped at the start: at ff_hot the nMOS dummy then had zero
gate voltage and 1.3 V across it, and pushed 98 nA into outp (operating point of the
ramp source alone, outputs held at 0.03 V and 1.38 V, schematic), against 2.5 nA from
everything else. The dummies are now half as wide with both diffusions on their output,
which gives the same diffusion and overlap without a channel; the same operating point
gives 2.5 and 3.1 nA. The frame at ff_hot then reads kept_off_mv 2.45, error_mv 2.96
and sar_ratio 0.946 (core extracted, bench run on b828b03), and the ramp_slope row
reads 0.69, 0.73 and 0.71 % at tt, ss_cold and ff_hot instead of 0.86, 0.91 and 0.89 %,
because the nMOS dummy had also leaked while outp was low at the start of each ramp.
At ff, 85 C, 1.08 V the high plate still goes above vdd, where the off pMOS leak (the
entry on the pMOS above), so that crossed corner still needs the off gates driven
beyond the rails or the outputs kept inside them.

The StrongARM's own offset on the plates spread wider once its input switches were pMOS
only: -2.88 to +2.13, -3.38 to +1.88 and -2.63 to +2.63 mV at tt, ss_cold and ff_hot over
ten samples (clean-clone run of 530768f), against -2.13 to +1.13 mV at tt before, so its
3.3 mV row is missed at ss_cold sample 8. The cause inside the switch is not traced yet.

Threshold stage's nMOS mirror drawn side by side
------------------------------------------------
The detector's threshold stage compares the preamp output against the mirror gate
through a pMOS pair and an nMOS mirror (ref_diode, ref_mirror). The pMOS pair was
drawn ABBA, but the two nMOS of 2 by 2 um were drawn as one device each beside the
other, so a gradient along the row fell straight between them. Each is now two
fingers of 1 um, drawn ABBA between dummies as the pair and the pMOS are, and the
schematic gives both ng=2 to match. The row grew by 6.2 um, which moved the logic
beside it and re-routed the channels above. Couplings onto xp and xn did not change,
but some onto the stage's own nodes grew: latch_b to refd from 0.01 to 0.46 fF,
latch_b to sense from 0.00 to 0.29 fF, armed to mirror from 0.61 to 1.31 fF and
preamp to mirror from 6.17 to 6.77 fF. latch_b only moves after the trip and armed at
the start of ph_t, and the trim steps moved by about 0.02 mV at most (trim_step_a 0.93,
0.77 and 1.11 mV, trim_step_b 0.91, 0.73 and 1.15 mV at tt, ss_cold and ff_hot).
Drawn hold switches kicked the held gates
-----------------------------------------
With the core extracted, conversions at 0 V from the operating point read 21.9, 25.9,
27.5, 28.3, 28.9, 29.3 and 29.6 mV at tt, keeping 0.70 of what was left each conversion,
and the held gates settled 3.6 mV (hold_n) and 5.4 mV (hold_p) away from the mirror. Each
hold switch was drawn with its gate bar beside its source comb, the mirror's side, while its
half-size dummy has the held node on both sides of its gate, so refresh_b reached hold_n by
0.55 fF against 0.06 fF from refresh, and refresh reached hold_p by 0.57 fF against 0.04 fF,
about 0.7 mV at every opening. The hold_n plate's stub had found its free place beside the
dump cascode's source strap (dump_n 0.33 fF), and the hold_n track ran on past the dump
cascode's gate (ibias 0.13 fF). Each switch now has the held node on its gate bar's side, as
its dummy has (0.33 and 0.35 fF from refresh and refresh_b onto hold_n, 0.49 and 0.46 fF onto
hold_p), and a held plate's stub runs down a strap of its own net, which ends the track at
the switches (dump_n and ibias under 0.01 fF). The same conversions then read 19.5, 22.6,
23.5, 23.9, 24.2, 24.3 and 24.5 mV, still creeping (next entry).

Convergence shunt drained the drawn held gates
----------------------------------------------
With the couplings balanced, the held gates still fell between refreshes, by 1.2 mV
(hold_p) and 0.5 mV (hold_n) a conversion with the core extracted, against 0.3 and 0.15 mV
on the schematic, and not at all with the shunt taken out. The stage's configuration puts
10 GOhm on every node (operating-point entry above), and ngspice puts it on each device's
internal nodes too. The drawn bottoms are ten devices of one finger where the schematic has
one device of ten, so the held gates carry ten times the shunts: in a probe, a 500 fF node on
ten single-finger devices fell 0.97 mV/us, on one ten-finger device 0.15 mV/us. The shunt is
the bench's, not the circuit's, but 30 ns of ph_p closed only a third of any error a
conversion, so any such leak held the stage off its settled result for many conversions.
The sources now dump and the held gates follow the mirror for all the time ph_t is low,
630 ns from its fall to its next rise. Conversions at 0 V from the operating point read
20.16, 23.95, 24.00, 24.04, 24.04 and 24.04 mV, within 0.1 mV of the settled result from the
second conversion on, and the startup bench, with the supply ramped and no forced reset,
discards 7 conversions at tt instead of 15. The dumping costs 1.8 uW; the power bench reads
14.49 uW at tt (12.6 before), with the cascode lines of the next entry and the second pref
unit.
The shunt itself is now 300 GOhm, which leaks thirty times less: of 100 GOhm, 300 GOhm
and 1 TOhm it is the largest with which the operating points of all fifteen offset
samples converge (Design review, E9).

Output cascodes' gates carried the last conversion into the next
----------------------------------------------------------------
A 0 V pixel read +0.61 mV after a clipped +0.3 V pixel and -0.89 mV after a clipped -0.3 V
one (extracted, tt), and on the ramp source alone vgn sat +1.50 and -1.52 mV off at 489 ns
after clipped conversions (+0.43 and -0.51 mV after +0.5 and -0.5 V,
``benches/blocks/ramp_source_memory.sp``). The output cascodes' gates were on ibias and
vcasp, so the outputs' steps at the stop and at ph_z reached those lines through the
cascodes' gate-drain capacitance (and 1.14 fF of wiring from outn to ibias, 0.82 fF from outp
to vcasp), and from them the reference branches, which ph_p copied onto the held gates. The
output cascodes now have lines of their own, vcasn_out and vcasp_out, each a copy of its
reference diode fed by one unit from the other side, every device a pair of units in series
at 62.5 nA (0.15 uW for both lines). Their kicks reach the references only through the
overlap of the feeds' drains. vgn now sits -0.14 and +0.04 mV off after the clipped
conversions and -0.04 and +0.02 mV after +0.5 and -0.5 V (extracted; under 0.02 mV on the
schematic).

One capacitor on the N cascode line bent the N ramp
---------------------------------------------------
With one 150 fF capacitor on vcasn_out the N ramp's slope at the bottom of the range moved
by 1.07 % at ss_cold (schematic; 0.90 % with the gates on ibias). The fall of outn pulls the
line down through the cascodes' gate-drain capacitance, and at 62.5 nA the line settles over
about the length of the ramp, so the cascode's source was still moving through the windows
where the slope is read. Four capacitors (600 fF) slow the droop: 0.82 % at ss_cold on the
schematic, and the ramp_slope row reads 0.88, 0.93 and 0.91 % extracted (0.93, 1.00 and
0.94 % before). Three read 0.98 % at ss_cold extracted.

N cascode line rose for four microseconds after power-up
--------------------------------------------------------
From a supply ramped up with no forced reset the stage still needed 7 conversions at tt
before its held result stayed within 0.5 mV (startup bench, core extracted). On the ramp
source alone vcasn_out read 0.04, 0.09, 0.17, 0.25, 0.31, 0.35, 0.38, 0.40, 0.41 and
0.42 V at 489 ns of the first ten conversions: the line's 62.5 nA lifts its 600 fF at
about 0.1 V/us, and while it is low the N cascodes starve the N bottoms.

Three fixes were tried on the schematic block before one was drawn for good.
A follower that lifts the line when a sense copy of the line's diode (two 24 um devices in
series) lets its gate rise overshot by 150 mV, because a 48 um channel answers far too
slowly.
A follower from a shifted copy of the diode, driving the line all the time, brought the
startup bench to 4 and 5 conversions at tt and ss_cold (extracted), but the stiffer line
no longer drooped with outn, and the N slope at the bottom of the range moved by 1.01 to
1.15 % against the ramp_slope row's 1 % (core benches, extracted). The fix that stays is
a comparator of 4 um devices on a 62.5 nA tail that compares the line with ibias, the
level it copies, and switches on a weak follower while the line is more than about 50 mV
low. In steady state the follower's gate sits near the tail and the line settles as
before (ramp_slope 0.86, 0.91 and 0.89 % at tt, ss_cold and ff_hot, extracted).

With the line up early, the held N gates set the pace. They join vgn for 630 ns a
conversion, and on the schematic block about a tenth of their error was left after each
refresh (hold_n 89, 10.6, 1.1 and 0.13 mV low at the first conversions). The 150 fF on vgn
only slowed that, so vgn has no capacitor now. With the comparator and this change the
startup bench reads 4, 4 and 3 conversions at tt, ss_cold and ff_hot (core extracted, each
run alone on the circuit of this change), for 0.075 uW more. The effect of the capacitor
alone was not run. In the drawn block kick_n couples 2.4 fF to vcasn_out and 1.8 fF to
vcasp_out, and sits still in steady state. The held gates' largest couplings are to their
own mirror nodes (8.2 fF from hold_n to vgn, 9.4 fF from hold_p to vgp), then about 1 fF
each to their bottoms' drains, their cascode lines and vbn (extraction of b828b03).

Memory left in the sampled inputs
---------------------------------
With the cascode lines apart, the stage's memory grew instead of shrinking: a 0 V pixel
read +1.14 mV after a clipped +0.3 V pixel and -1.69 mV after a clipped -0.3 V one on the
held result (+1.13 and -1.68 mV on the SAR plates, output-referred), against +0.67 and
-1.08 mV before in the same probe (extracted, tt). The sampled input carried it: at 489 ns
of the 0 V conversion xp - xn sat -0.20 and +0.23 mV off its value after a 0 V pixel, which
through Cx / (4 C2) of about 1.85 and the gain of 4 is about +1.5 and -1.7 mV at the output.
The ramp source's memory, of the other sign, had hidden most of it.

The schematic has none of it (xp - xn within 0.01 mV of each other after the three
histories), and on the extracted core xp itself moved after it was locked at 230 ns: by
469 ns it had drifted -0.54, +0.98 and +0.17 mV after the +0.3 V, -0.3 V and 0 V pixels.
xn floats from the rise of ph_z until ph_s, wherever the last conversion's ph_z step left
it (0.73, 0.29 and 0.52 V in the three cases), and steps back to vcmi when ph_s closes its
switch at 250 ns. In the drawn detector about 0.35 % of that step landed on the locked xp,
as much as 1.5 fF between them would carry (the extraction has 0.51 fF directly between xn
and xp). xn is now held at vcmi from the start of ph_r to the end of ph_s, so it does not move
while xp is locked. In the same probe xp - xn at 489 ns then agrees within 0.003 mV after
the three histories (memory probe, tt, core extracted), and the inl bench at tt reads
memory_mv 0.31 mV against 2.78 mV (core extracted, run alone on 60b2db2).

At ss_cold memory still read 0.55 to 0.58 mV, and about half of it stayed in the sampled
input after the two clipped pixels. With the range limit a +300 mV pixel stops with outp
near 0.9 V instead of running outp toward vdd, and memory reads 0.23, 0.33 and 0.17 mV at
tt, ss_cold and ff_hot (clean-clone CI run of ea5e846, core extracted). Which device
carried the rest of the earlier figure was not traced.

Half step of bank a sized against its own bank
----------------------------------------------
The logic bench around the model ended 63 of its 882 searches more than half an LSB
from their target with the comparator's noise off (block decks at tt, extracted
detector). Every miss was a search on bank b. cal_search turns on bank a's half-step
device during bank b's trials, so that device sets the midpoint of every bank b
decision, but it had been sized to half of bank a's own step. The block deck read it
at 0.64 of bank b's step, which moved each midpoint by 0.14 LSB. half_a is now 2.6 um
long instead of 2 um and reads 0.51 of bank b's step. With the model's reworked
detector decks every search then ends within half a step when the noise is off, and
the comparator's noise still leaves 27 of 888 just beyond it (logic bench at tt,
listed under the logic_bench row).

Detector bench stopped at a crossed corner
------------------------------------------
The zcd block bench stopped at ff, -20 C and 1.32 V with a time step too small on its
tail bias node, at a maximum step of 1 ns. At 0.5 ns it runs at every corner, and the
locked corners' trim steps agree within 0.012 mV between the two steps, so the bench
now uses 0.5 ns.

Bootstrap put more than 1.5 V across lv devices
-----------------------------------------------
While join was high, boot_ctl was pulled to ground, and boot_top stood at vdd above the
joined plates. XMboot_top's gate and source and XMboot_ctlu's drain and source then
carried vdd + bp, 2.13, 2.16 and 2.08 V at tt, ss_cold and ff_hot with the supply at
1.32 V and col at 0.95 V (stress bench, core extracted, on bad209b), against the 1.5 V
that the kit's lv MOS model gives as its maximum. boot_ctl is now pulled through a
transmission gate to the boot capacitor's bottom plate, which is at ground when join
rises and at bp once the switch is on.

The stress bench then found four smaller excesses:

- With boot_ctl on the bottom plate, the dip of that floating plate at the start of join
  (0.25 V below ground at ss_cold) reached the transmission gate's nMOS and boot_ctlp,
  1.57 V. boot_chg is now 6 um wide, so that it holds boot_top at vdd while boot_gate
  takes its first charge. Widening boot_bot to 6 um instead also cut the dip, but the
  sampler's block bench then read out_error_mv -1.30 mV at ff, 85 C, 1.08 V and
  -1.09 mV at fs, 85 C, where 1 um reads -0.21 and -0.14 mV, so boot_bot stays at 1 um.
- boot_off carried 1.57 V at the fall of join, when its pull-down lowered boot_off_m
  faster than boot_gate fell. The pull-down is now 0.5 um long, the cascode 2 um wide,
  and boot_dis 3 um, so that boot_top drops by bp first.
- The middle nodes of the series pMOS stacks that gate rd_cm and sd_cm with cal floated
  while cal was low and were lifted 0.24 V above vdd by every rd_b and sd_b edge (1.56 V
  across XMrm2p and XMsm2p). A small pMOS now holds each such middle node at vdd while the
  lower device is off, on the rd_col and sd_col stacks too. In the join_b stack, idle is
  now on top, so that the middle node is low when ph_t rises.
- The benches' operating point leaves xn near ground with outn at vdd from ph_p, and the
  first ph_z took xn to -0.28 V, 1.67 V across XMtop_np's gate and drain at ss_cold
  until ph_r at 10 ns. Starting the top plates at vcmi in the bench hid it, and was
  taken out again because it changed the bench after it failed. xn is now held at vcmi
  from the rise of ph_z (zi = ph_z and not ph_sd joins ph_r and ph_s on s_b), so it
  no longer floats between conversions. The first cut of that gate left the middle of
  its pMOS stack floating, and the fall of ph_z lifted it 0.22 V above vdd (1.54 V
  across XMzi2p); a weak keeper now holds it while ph_sd is high. With zi in the middle
  of s_b's stack, its rise lifted s_b 76 mV above vdd while xn still dipped 0.24 V
  (1.535 V across XMtop_np); with zi at the top of the stack the stress bench reads
  1.491, 1.448 and 1.431 V at ss_cold, tt and ff_hot (stress bench alone, core
  extracted, on ee89d17). memory at ss_cold went from 0.554 to 0.581 mV with it (inl
  bench alone, the same commit; the clean-clone CI run of 613ac27 reads the same).

The new pull-down costs boost, because the charge that it brings to the capacitor at the
start of join is lost through boot_chg, and the wider devices load boot_gate. The boot
capacitor is now 12.5 um square instead of 10 um. On the sampler alone (schematic, ss,
-20 C, 1.08 V) the joining switch measures 138 Ohm with col at 0.65 V and 165 Ohm at
0.95 V, where it measured 139 and 170 Ohm before.
From the second conversion on, the largest voltage across any sampler device was then
1.471, 1.488 and 1.447 V at tt, ss_cold and ff_hot at 1.32 V (stress bench, core
extracted, on fc6c1d9), the ph_s edge's overshoot on s_b. The bootstrap's own devices
stay under 1.42 V.

The model's gain followed a latch left by the operating point
-------------------------------------------------------------
When only the sampler changed, the model row went from 1.55 to 3.01 mV, with the model's
gain moving by 0.5 % and the stage's by 0.07 %. The sampler's own deck gave the same
gain and loads for both samplers. What moved was x's common mode after the join (0.597
against 0.586 V), which the charge deck hands to the detector deck, and under 1 mV of
change there flipped the zcd's arm latch in that deck's operating point. Left disarmed,
the latch moved a trip 250 ns into the ramp by 0.4 mV on xp - xn and with it the
threshold drift that sets the model's gain. The stage starts every conversion armed.
Both detector decks now start the arm latch armed and the trip latch tripped, and a deck
fails on an ``.ic`` for a node that does not exist. The model row then read 0.40 mV at tt
(model bench alone, core extracted, on c6d83fb).

A row of bright pixels beyond the range burned the tail to the end of ph_t
--------------------------------------------------------------------------
The power bench's row of clipped pixels alternated -300, +300 and -300 mV, and a -300 mV
pixel trips as ph_t starts, so the row never showed a bright region of a scene. With
three +300 mV pixels after another it reads 17.48 uW at tt against 15 uW (power bench
alone, core extracted, on 025b4c6), because such a pixel never crosses and the tail and
the sources run until the fall of ph_t forces the trip at 891 ns.

The first attempt added a range limit to the sampler: an inverter, autozeroed while ph_z
held outp at vcmi, lowered the detector's own ph_t once outp passed (vdd + vcmi)/2, and
that fall forced the trip at about 807 ns. In the stage at tt it gave 15.92 uW for the
bright row, but the model row read 1.59 mV and the stress bench found 1.69 V across the
comparator at ff_hot. Its branch was lost, and the limit was drawn again from this
description.

The limit now in the sampler is the second attempt, and it took these turns (power bench
with a probe of the supply, stage at tt, core extracted):

- Autozeroed through the whole of ph_z, the inverter sat at its threshold for 570 ns and
  power_uw rose from 14.24 to 14.88 uW.
- Autozeroed between the ends of ph_r and ph_rd, it read 14.04 uW for power_uw and
  16.19 uW for the bright row, but its switch and its step moved vcmi just as xp locks
  and, in calibration, as the C1+ bottom plate locks.
- Autozeroed in ph_p, with outp at ground, the step at the end of ph_p kicked the
  outputs 29 mV past their rails as the ramps started. Every trip came 10 ns later and
  power_uw read 15.33 uW.
- An in-range pixel near the top of the range crossed the limit after its own trip,
  because the outputs move up about 80 mV when the sources stop. The inverter and its
  gate then drew up to 10 uA until the end of ph_t. The footer and the gate now act only
  until the trip.
- Stacks whose middle floated, and a latch whose nodes kicked each other, put up to
  1.52 V across devices of the autozero window at ss_cold and 1.32 V (stress bench).
- With a 0.3 by 2 um inverter the gate's capacitance, which grows as lim_in nears the
  threshold, loaded the P ramp 0.9 % more at the top of the range than at the bottom (0.2 % before the limit).
  The stage's gain rose by 0.13 % and the model row read 1.83 mV (model bench alone).
  The inverter is now 0.15 by 1 um.

A third attempt turned the detector's tail on with ph_t instead of ph_p, to save the
1 pJ that the tail draws in ph_p. The tail gate was then held while the tail's own
turn-on kicked it, the tail ran at a higher current through the whole ramp, and the
bright row read 18.51 uW with power_uw at 15.34 uW (probe with the extracted detector's
netlist edited, tt). It is not in the design.

With the limit the bright row reads 16.63 uW at tt (clean-clone CI run of ea5e846, core
extracted). A +300 mV pixel is stopped at 823 ns, 34 ns after the latest in-range pixel
trips, and its tail runs at
a higher current than an in-range pixel's while the input is far beyond the range (1 pJ
more than a 0 V pixel's from 520 to 700 ns). Those two terms are what is left above
15 uW. The second needs a tail whose current does not follow its drain, which is a new
detector, and was not tried.

The range limit put more than 1.5 V across lv devices
-----------------------------------------------------
The stress bench held col at its reset level, so it saw only in-range 0 V pixels, and its
operating point left the limit's latch set. Started from either state of that latch, and
with a pixel beyond each end of the range, it failed at ss_cold and 1.32 V (stress bench
alone, core extracted, on the sampler of b04a0b4):

- A latch that came up reset gave the limit no autozero through the first conversion:
  the latch was set by ph_t. The first rise of ph_z, which takes outn from vdd to vcmi,
  took the dummy's input from the 0.1 V of the operating point to 0.38 V below ground:
  1.703 V across the dummy's autozero switches and 1.699 V across its pMOS gate.
- With the latch reset, the rise of ph_r lifted the floating middle of XMlq1p and XMlq2p
  to 1.651 V, across XMlq2p.
- The footer's node lim_f floated once the trip had come, and the fall of ph_t through
  XMlim_ft took it 0.155 V below ground, 1.495 V across XMlim_n under lim_o at vdd.

A first mend reordered the latch's pMOS stacks, set the latch while ph_z is low, and
drove lim_f as the output of a complex gate, to vdd while the footer is off. It read
1.915 V across XMlqb2p, whose middle the operating point left floating at 0.09 V and the
fall of z_b took to -0.5 V; 1.594 V across XMlim_ft, whose middle fell below ground when
a forced trip came after ph_t had fallen; and 1.503 V between XMlim_n's gate, 0.07 V
below ground while outp is precharged, and lim_f, kicked above vdd by the rise of ph_t
(the same bench).

The latch is now two cross-coupled inverters with an nMOS to ground on each side, set
while ph_z is low and reset by ph_r, so it has no stack and is set before the first
window whatever its state at power-up. The footer is two single devices to ground, on
with az or with tripb (from ph_p until the trip; through ph_p the inverter's input is
far below its threshold), so no edge of ph_t reaches lim_f, and lim_f carries three MIM
units instead of one. lim_f then stays within 25 mV of ground at ss_cold and 30 mV at
ff, -20 C, and the largest voltage across any sampler device is 1.474 V at ss_cold and
1.440 V at ff, -20 C, both at 1.32 V (stress bench alone, core extracted). The limit's
input still floats between its autozero windows, and the operating point leaves the
dummy's input at 0.1 V with outn at vdd, which the first ph_z takes 0.12 V below ground
(1.474 V between the gate and the drain of the dummy's pMOS switch at ss_cold).
power_uw and the bright row read 14.24 and 16.63 uW, as before (power bench alone, tt,
core extracted).
In the clean-clone CI run of 5b24c46 every row held where it held before, but the
startup row read 4 conversions at tt where the run of ea5e846 read 3: the fourth
conversion after the supply ramp is 0.53 mV from the settled result, against the
bench's 0.5 mV. Which part of the change moves it is not traced.

The far ends of the ramp source's long nMOS devices were out of a tie's reach
------------------------------------------------------------------------------
The kit's latch-up rule LU.b allows at most 20 um from any part of n+ diffusion outside
an n well to a substrate tie. In the ramp source's upper nMOS row the ties were 0.78 um
squares at the row's channel edge, and the 24 um long devices there (the ibias mirror
units, the cascode feed and diode lines, the start-up comparator's tail) reach 24.7 um
up from it: the top 4 um of thirteen diffusions lay beyond 20 um. The kit's own deck did
not flag them, because it flags only a diffusion with no tie in reach at all. Each nmos
row's ties now run the height of the row's tallest device, so every part of every n+
diffusion is within a few um of one; tests/test_latchup.py holds each part of the drawn
blocks to the kit's LU.b value.
