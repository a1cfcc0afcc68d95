Real-number model
=================

The model (``model/hilt_ramp.sv``, module ``hilt_ramp_model``) computes one conversion of
the stage at each rising edge of ``convert``. It follows the stage's charge equations
step by step, with every number taken from block simulations at the corner of the run,
so that a long record (a row of 4096 columns, or the calibration logic's testbench) can
run without ngspice. It runs in Icarus (``iverilog -g2012``) and reads its parameters
from the file named by ``+params=FILE``, one ``name value`` line each. A missing file, a
missing parameter, an unknown name or a garbled line stops the simulation.

Ports
-----

============== ====== ==================================================================
port           kind   meaning
============== ====== ==================================================================
convert        in     a rising edge makes one conversion
vin            real   the pixel's reset minus signal level (V), as the benches drive it
cal            in     input shorted through the calibration path; the StrongARM decides
off_a, off_b   in     the detector's offset banks, 4 bits each
half_a, half_b in     the half steps used by the search
held           real   outp - outn at the hold, on the SAR capacitors (V)
sar            real   what the SAR plates keep at the end of their hold, divided by the
                      plates' share as the inl bench does (V, output-referred)
common_mode    real   (outp + outn) / 2 at the hold (V)
cmp            out    the StrongARM's decision, same polarity as the stage's pin; it
                      changes only in conversions with cal high
============== ====== ==================================================================

Equations
---------

The bottom plates are joined in ph_t and the outputs ramp from their precharge rails
(outp from ground, outn from vdd). When xp crosses xn, both C1 halves carry the same
voltage, and the differential output is

    Vd,cross = G vin + V0

where G is C1/C2 with the parasitics that matter and V0 the charge transfer's own
offset (switch injection and the cal path). With cal high, ``vin`` is ignored and
``cal_offset`` takes the place of G vin + V0.

Near the crossing, xp - xn follows the output as (Vd - Vd,cross) / k, where k is
Cx/C2 with the detector pair's gates on x. The detector's threshold on xp - xn is not
fixed through the ramp. The tail's turn-on pulls x's common mode down by about 80 mV,
and x then follows the outputs' common mode through C2, and the threshold moves with
x's common mode. Over the ramp that is a drift with the time t since ph_t rose, which we
carry as Vth + Dth t. The output reaches the static threshold at the first time ts at
which

    outp(ts) - outn(ts) = Vd,cross + k (Vth + Dth ts + sum of the enabled bits' steps + zcd_offset)

and the detector trips a delay td later. The drift is what makes the stage's gain about
4.02 where the capacitors give 4.00 (at tt, Dth of about 4 uV/ns on xp - xn moves the
trip by about 4.7 mV at the output from one end of the range to the other). The delay
turns a change of the ramp rate (scale_p, scale_n) into a change of the output at the
trip, about 0.8 mV per 1 % at tt.

Each output moves at I(v)/C(v) from its start level, where I is the source's
current into its load and C the load that the source sees in the stage. The model
integrates dt = C/I dv by the trapezoid rule on a vdd/24 grid of each output's travel
from its rail, and finds the time of the crossing by bisection on the two travel tables.
Beyond the last grid level an output closes on the far rail exponentially, with the
current falling with the room left, which is where the cascoded sources run out.

The detector's own ph_t falls at the end of ph_t (370 ns after the ramps start), or
earlier once outp reaches the sampler's range limit Vlim, and its fall forces a trip
the latch's forced delay later. A trip that would come after that is replaced by the
forced one, which gives the clipped results at both ends of the range. A pixel beyond
the bright end is stopped at the limit where outp can reach it, and at the end of ph_t
where it cannot. The sources do not stop at once, and the held result is fixed when
the output switch's joining devices open (about 3.4 ns after the trip at tt), because
after that the plates float together and every later move of an output reaches both
sides of its SAR capacitor. Each source's stop time tstop is what its output moves from
the trip to that instant, over its current before the trip, so

    held = outp(ttrip + tstop,p) - outn(ttrip + tstop,n) + held pedestal
    common_mode = (outp + outn) / 2

What the SAR keeps is read from a table of kept against held result (the plates' share,
their pedestal and the plate junctions' bend, clipped levels included), and ``sar`` is
that divided by the share fitted over the in-range levels. With cal high, ``cmp`` is
high when sarp - sarn, which is minus what is kept, is above the StrongARM's offset.

A column's own mismatch goes into its file as ``gain`` (capacitor ratio),
``zcd_offset`` (detector offset on xp - xn, in volts) and ``scale_p`` and ``scale_n``
(the two source currents, 1 at the nominal draw). A testbench can also set these, the
bank steps, ``share`` and ``strongarm_offset`` hierarchically. The ramp tables depend on
``scale_p`` and ``scale_n``, so a testbench that changes either must then call the
model's task ``rebuild()``, for example::

    model.scale_p = 1.01;
    model.rebuild();

Parameters
----------

``python3 -m model.bench`` runs the block decks of ``benches/model`` on the run's
header and netlist (zcd, ramp_source and out_switch extracted, cds_sampler and
strongarm as schematics), and ``model/params.py`` writes ``params.txt`` in the run
folder. The decks run in the order below, because each uses a figure of the ones before.
The bank steps add bit by bit, so a code's threshold is the sum of its bits' steps.

=================== ============================= ==================================================
deck                parameters                    how
=================== ============================= ==================================================
zcd_slow.sp         force_delay, pair gates       x driven through 450 fF, vbn decoupled as in
                                                  ramp_source; the gate capacitance from how much of
                                                  the drive reaches x, and the forced trip's delay
                                                  after ph_t falls in a conversion that never crosses
charge.sp           gain, cross_offset,           the output difference at xp = xn, from ideal
                    cal_offset, load_p_*,         ramps at the stage's timing and pixel source, at
                    load_n_*, x common mode,      -125, 0 and +125 mV and with cal high; the load
                    limit                         from the ramps' current (SAR capacitors, wiring,
                                                  the range limit and the pair's gates included);
                                                  x's common mode once the plates are joined; outp
                                                  where the detector's ph_t falls in the +125 mV
                                                  conversion, whose ramp runs on past the limit
sources.sp          current_p_*, current_n_*,     both sources into the mean load from the sampler
                    start_p, start_n,             deck, current over 5/6 of the swing, and a trip
                    stop_p, stop_n                mid-range: what each output moves in each 0.5 ns
                                                  after it, over its current before the trip
zcd.sp              threshold, threshold_drift,   the detector on a capacitor copy of the sampler's
                    delay, x_ratio                x network, x floating from the sampler deck's
                                                  common mode, outputs ramped from the sources'
                                                  start levels at their mid-range rates; three trips
                                                  (early, late, and mid-range at 1.15 times the
                                                  rate) give Vth, Dth and td from the output
                                                  difference at the trip; k from the output and
                                                  xp - xn 25 to 15 ns before the trip
zcd_steps.sp        step_a_*, step_b_*,           one DC sweep over code 0 and each bit alone, the
                    step_half_*                   threshold where the preamplifier's output crosses
                                                  the mirror gate
share.sp            kept_held_*, kept_*, share,   out_switch and strongarm (cal low) with the SAR
                    held_pedestal, the stop's     capacitors, outputs ramped to seven held levels
                    instant                       from -1.1 to +1.1 V, read at 470 ns of the next
                                                  period; the delay from the trip to the opening
                                                  of the joining devices picks the stop
strongarm.sp        strongarm_offset              the strongarm_offset row's staircase from -3 to
                                                  +3 mV, enough for the nominal devices
=================== ============================= ==================================================

The three trips are fitted as Vd,trip - Vd,cross = k (Vth + Dth (t - td)) + r td, with t
the trip time and r the output difference's rate at the trip. Vth is therefore the
threshold that a straight line through the stage's rates gives at t = 0, not the
detector's DC threshold, which sits about 4 mV lower at tt because the delay grows at
slow rates. The x network in the zcd deck must float. A resistor to a level, even of
100 MOhm, carries nA into x over the ramp and moves the trip by mV at the output, so x
and the plates start from ``.ic`` instead. The trip latch starts tripped and the arm
latch armed, as the stage leaves them after every conversion, in both detector decks.
The operating point can leave either latch in either state. The trip latch's state moved
the trip by 2.4 mV at the output. The arm latch flipped with less than 1 mV of change in
the starting x common mode, and left low it moved a trip 250 ns into the ramp by 0.4 mV
on xp - xn. At tt that cut Dth from 3.7 to 1.5 uV/ns and the model's gain by 0.26 %.

The ramp deck loads the sources with a linear capacitor equal to the mean of the load
that the sampler deck measured, so the sources' own drain capacitance takes the same
share of their current as in the stage. The model then divides the measured current
by the sampler's load at each level, which keeps the junctions' bend over the swing.

Bench
-----

The ``model`` bench (``python3 -m model.bench``) runs the decks above, the model over
the stage benches' staircase (two discarded conversions at 0 V, then -125 to +125 mV
in 25 mV steps), and the stage with its core extracted over the same staircase
(``benches/model/stage.sp``, built from the stage harness as the inl bench is, with a
0.5 ns maximum step). The stage's kept values are referred to the output through the
share of a line fitted to kept against held, as in the inl bench. It prints each step,
``error_mv`` (the worst difference on what the SAR keeps), ``held_error_mv``,
``cm_error_mv``, ``conversions`` and ``cpu_s``.

Logic bench
-----------

The ``logic`` bench (``python3 -m model.logic``) checks cal_search against the model.
It first runs the Icarus reset test, then the block decks above and one more,
``strongarm_gate.sp``, which reads the capacitance on each of the StrongARM's input
gates while they track the plates (42.7 fF at tt). The gates are held on that
capacitance when ph_c rises, so each decision carries kT/C noise of
sqrt(2kT/C) on sarp - sarn, 0.44 mV rms at tt. This is an estimate, since ngspice
devices make no noise in a transient.

``model/search_tb.sv`` then connects cal_search to the model. It finds the
``zcd_offset`` at which code 0 is exactly trimmed, and from there sets untrimmed
offsets over both banks' measured span (code +/-15 and half an LSB beyond) in tenths of
an LSB. Each offset is searched from start codes -15, 0 and +15, with the StrongARM's
offset from its deck and a seeded normal draw of the noise on every decision. A case
fails when the search takes more than 12 conversions, ends more than half an LSB from
the offset it had to cancel, or leaves a trimmed offset, read by a column conversion
at 0 V, outside 2.5 mV. The bench runs the search once with the noise off
(``quiet_failures``, the project's logic_quiet row) and once with it (``failures``, the
logic_bench row), and lists every failing case.

At tt (logic bench on commit 7b3d0af, core extracted) the quiet search ends every one
of its 888 cases within half an LSB, in 6 conversions. With the noise, 27 cases end
0.51 to 0.65 LSB away. Each of them has its target within a few tenths of an LSB of a
trial's midpoint, where the noise can flip that decision. No trimmed offset
leaves 2.5 mV (worst 1.40 mV). The logic_bench row stays on the pending list until
the search votes in its spare cycles or the comparator's gates get more capacitance.

Row record
----------

``make row`` runs a row of 4096 columns through the model, each column with its own
mismatch, and writes ``records/row_4096.md``. It is not part of CI. It runs in two steps,
``make row-blocks`` and ``make row-columns``, and the second can be repeated on the run
folder of the first (``ROW_RUN``, by default ``build/signoff/row``).

The mismatch comes from block simulations. ``make row-blocks`` runs the ``row`` bench of
``benches/row/row.toml`` at tt (the configuration is kept outside ``signoff/`` so that CI
does not run it). Its nominal run runs every deck above and writes ``params.txt``, and
each of its fixed-seed mismatch samples (``ROW_SAMPLES``, 10 by default) runs only the
three decks that carry the terms that mismatch moves in a column, about 135 s of CPU each
against about 700 s for the full set.

============================= =============== =============================================
term                          deck            model parameter
============================= =============== =============================================
capacitor ratio               charge.sp       ``gain``
detector's static threshold   zcd_slow.sp     ``zcd_offset``, the column's threshold less
                                              the nominal run's
P and N source currents at    sources.sp      ``scale_p`` and ``scale_n``, the column's
mid-swing (11/24 of vdd)                      current over the nominal run's
============================= =============== =============================================

``make row-columns`` (``model/row.py``) takes each term's mean and standard deviation over
the samples and draws every column's four parameters from normal distributions, and a
start code from -15 to +15, with a fixed seed (``ROW_SEED``). Every other parameter is the
nominal run's. The testbench (``model/row_tb.sv``) loads each column into the model, calls
its ``rebuild`` task so that the ramp tables follow the new currents, and lets cal_search
calibrate the column from its start code. As in the logic bench, every decision of the
search sees the StrongARM's offset from its deck plus a normal draw of its kT/C noise.
The column then converts 0 V, -100 and +100 mV and one pixel of each row. Each row is a
flat field, the same level for every column, and the rows step evenly from -125 to
+125 mV (``ROW_ROWS``, 8 by default).

=============================== ========================================================= ================
figure                          how                                                       limit
=============================== ========================================================= ================
trimmed offset                  what the SAR keeps at 0 V over the column's gain          -2.5 to 2.5 mV
gain                            held result at +100 mV less that at -100 mV, over 0.2 V,   3.96 to 4.04 V/V
                                as the gain bench reads it
calibration                     conversions from the trim load until done                 at most 12
column fixed-pattern noise      standard deviation across columns of what the SAR keeps,   reported
                                rms over the rows, over the columns' mean gain
=============================== ========================================================= ================

The standard deviations across columns are population ones. A column outside a limit is
listed in the record with its offset, gain, cycles and code, and makes the target fail
once the record is written. The worst column is the one with the largest trimmed offset.
Note that the StrongARM's own mismatch is not drawn for each column, so every column sees
the nominal comparator offset. The search trims the stage against that offset, so a
column's comparator offset (the strongarm_offset row, on the SAR plates) would add to its
trimmed offset, divided by its gain.

The recorded row (``records/row_4096.md``, from the model) ran on commit b76304a with
the block terms of ``make row-blocks`` on commit b6ecfbe, ten samples at tt. The model
was that commit's with the ``rebuild`` task added, and the record shows the difference.
Every column met every limit:

=========================================== =======================================
figure                                      result, 4096 columns
=========================================== =======================================
trimmed offset, input-referred              -1.22 to +1.35 mV, mean +0.19 mV,
                                            standard deviation 0.52 mV
gain                                        3.985 to 4.017 V/V
calibration                                 6 cycles in every column
column fixed-pattern noise, input-referred  0.53 mV rms
worst column                                2916, +1.35 mV
=========================================== =======================================

The samples gave a standard deviation of 0.0046 for the capacitor ratio, 1.26 mV for
the static threshold, and 2.1 % and 2.9 % for the P and N currents. The offset spread is
mostly the trim's own rounding, since a column ends anywhere within half a step of its
balance. The block runs took 2377 s of CPU (the nominal run 715 s, the samples 134 to
183 s each), 21 minutes of wall time on two slots of the loaded machine, and the
row 212 s of one core with 8 rows.
