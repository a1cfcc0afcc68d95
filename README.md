# Hilt-Ramp

Hilt-Ramp is a column amplifier for a CMOS image sensor on IHP SG13G2. It samples a
pixel's reset and signal levels from the column line and hands four times their
difference to the column SAR ADC, as a differential charge on the SAR's two 250 fF
sampling capacitors. The charge transfer is zero-crossing based: two current sources
ramp the outputs toward each other and a detector stops them when the virtual grounds
cross. There is no op-amp and no loop to stabilise, and between conversions only two
small bias mirrors draw current. It converts one pixel at 1 MS/s from 1.08 to 1.32 V
over -20 to 85 C. Its pins, timing, operating conditions and every result with its
margin are in the datasheet, [doc/datasheet.md](doc/datasheet.md).

```
 pixel -R_sf-+- col -> cds_sampler --- xp, xn ---> zcd --- trip ---+--> ramp_source: both ramps stop
       C_col +         C1 = 4 Cu, C2 = 1 Cu        ^               +--> preamp tail off
                             ^ C2 to outp, outn    |               +--> out_switch opens ~3 ns later
                             |         off_a, off_b, half_a, half_b         |
 ibias -> ramp_source --- outp, outn ---> SAR caps 250 fF --- sarp, sarn ---+-- at vcmo until the trip
          P up, N down, precharge                                  |
                                        strongarm (cal only) <-----+ --- cmp ---> cal_search
```

A conversion is one period of the bench clock. The outputs are precharged to
-vdd differential, then the P source ramps outp up and the N source ramps outn down
until xp equals xn, where the differential output is (C1/C2)(Vrst - Vsig) plus the
detector's offset. A pixel beyond the bright end never crosses, and a range limit in the
sampler forces its trip once outp passes (vdd + vcmi)/2. The detector's offset, with the
ramp overshoot, is trimmed at
start-up by a binary search in `rtl/cal_search.sv`, with the input shorted and a
StrongARM reading the SAR plates after ph_z. The code nulls the offset at the temperature
and supply of its search. The offset moves with the die temperature, so a code found at
one end of the temperature range and held at the other fails the offset row, so the
search must be run again (start raised) after the die temperature has moved. The review findings and how they are
covered are in `doc/design_review.rst`, and the design failures met on the way are in
`doc/failures.rst`.

The phases come from the chip's clock. The stage needs them as below at 1 MS/s. At
2 MS/s every time scales with the period except the end of ph_t, which stays 15 ns
before ph_z rises (437.5 ns).

| phase | on, off (ns) | action |
|---|---|---|
| ph_r, ph_rd | 10, 230 and 10, 240 | xp to vcmi, C1+ bottom plate to col (reset level) |
| ph_s, ph_sd | 250, 470 and 250, 480 | xn to vcmi (held there from the start of ph_r), C1- bottom plate to col (signal level) |
| ph_p | 490, 520 | precharge, detector reset, tail on, output switch closed |
| ph_t | 520, 890 | bottom plates joined, ramps run until the trip; its fall forces a trip; while it is low the ramp sources dump their current and their held gates follow the mirror |
| ph_z | 905, 475 of the next period | outputs to vcmi; the SAR keeps its sample |
| ph_c | 920, 950 | StrongARM strobe, only while cal is high |

ph_t must end at least 15 ns before ph_z rises, so that a trip forced at its fall has
opened the output switch (3.5 ns later at ss_cold) well before ph_z moves the outputs.
The sources' sampled bottom gates follow the mirror while ph_t is low. From the
benches' operating point the held result is within 0.1 mV of its settled value from the
second conversion, and every stage bench discards two. When vdd alone is ramped from
0 V over 500 ns, with ibias, vcmi and vcmo present from the start and no forced reset,
it takes 4, 4 and 3 conversions at tt, ss_cold and ff_hot (startup bench, core
extracted, each run alone on 60b2db2), within the startup row's 4. The count holds for
that ramp only. With the supply, the bias and the references ramped together in 0.1 us
at ff_hot, four discarded conversions were not enough. A small
comparator lifts the N output cascodes' line after power-up, which its own 62.5 nA would
take about 4 us to charge.

The SAR keeps its sample on sarp and sarn until ph_z falls at 475 ns of the next
period, and every stage bench reads the plates there (at 470 ns). They keep about 0.91
to 0.93 of the held result (the rest goes to their own parasitics) plus a small
pedestal.

## Blocks

| cell | file | contents |
|---|---|---|
| cds_sampler | spice/cds_sampler.spice | 10 unit MIMs (7.07 um square), bottom-plate sampling, cal short through switches equal to the col switches, bootstrapped joining switch, output reset, range limit that stops a pixel beyond the bright end |
| ramp_source | spice/ramp_source.spice | cascoded P and N sources of about 1.15 uA (tt, core bench) steered by trip, held bottom gates refreshed while ph_t is low, output cascodes on bias lines of their own that cut themselves off at the stop, start-up comparator on the N cascode line, precharge, drain dummies with both diffusions on their output, vbn |
| zcd | spice/zcd.spice | nMOS pair with mixed mirror load, 4-bit banks and a half step on each side, threshold stage, edge-armed trip latch |
| out_switch | spice/out_switch.spice | SAR plates held at vcmo from ph_p until 2.3 to 3.6 ns after the trip, joining devices of 3 um a half, every device on the plates a pMOS |
| strongarm | spice/strongarm.spice | calibration-only comparator that reads sarp and sarn through pMOS switches from ph_z to ph_c, gates held through the strobe and parked at vcmo otherwise; latch devices of 9.6 um2 for about 1 mV of offset on the plates |
| hilt_ramp | spice/hilt_ramp.spice | the stage |
| cal_search | rtl/cal_search.sv | signed -15..+15 offset search, five conversions after start |

## Results

Every figure in the two tables below comes from one run of `.ci/run` on a clean clone
of commit 3d4e2db on 2026-12-24 (`signoff run` on signoff/hilt_ramp_core.toml and then
signoff/hilt_ramp.toml). The circuit and layout of that commit are those of this one.
zcd, ramp_source and out_switch are simulated from their extracted layouts
(capacitance only); cds_sampler and strongarm are still schematics with estimated wire
and plate loads, so every stage figure is from the stage with its core extracted. No
figure of the stage comes from the model; the model row compares it with the stage. Offset rows take five fixed-seed
mismatch samples at each corner, the StrongARM's row ten. Corners are tt (1.2 V, 27 C),
ss_cold (1.08 V, -20 C) and ff_hot (1.32 V, 85 C). Every stage bench reads what the SAR
keeps at the end of its hold (470 ns of the next period).

| row | limit | tt | ss_cold | ff_hot | status |
| --- | --- | --- | --- | --- | --- |
| gain | 3.96 to 4.04 V/V | 4.0173 | 4.0194 | 4.0237 | met |
| inl (what the SAR keeps) | at most 2 mV | 0.27 | 0.31 | 0.11 | met |
| memory (spread of 0 V after both ends and both clipped pixels) | at most 0.5 mV | 0.19 | 0.34 | 0.17 | met |
| offset, trimmed (on the SAR plates, five samples) | -2.5 to 2.5 mV | -1.22 to +0.40 | -0.86 to +0.39 | -0.90 to +0.26 | met |
| offset, untrimmed (reported, last conversion before the search) | none | +2.4 to +4.2 | +6.8 to +8.8 | +0.1 to +1.7 | reported |
| noise (estimate from .noise and kT/C) | at most 450 uVrms | 299 (27 C), 369 (85 C) |  |  | met |
| power, 1.2 V, 27 C, 1 MS/s, after the discarded conversions | at most 15 uW | 14.24 |  |  | met |
| power_saturated (a row of bright pixels beyond the range, each stopped by the range limit) | at most 15 uW | 16.63 |  |  | missed, pending |
| calibration (codes reached from -15 and +15) | at most 12 cycles | 6 | 6 | 6 | met |
| function_tt, function (frame error on the SAR plates) | at most 17 mV | 2.94 | 4.79 | 4.48 | met |
| kept_off (worst sample off the plates' line, reported) | 5 mV gate | 2.04 | 1.97 | 2.58 | within the gate |
| held_error (frame error on the held result before ph_z, reported) | none | 5.23 | 3.21 | 7.67 | reported |
| handoff (common mode at the hold and on the SAR plates) | at most 120 mV | 34.8 | 67.0 | 45.4 | met |
| hold_margin (output switch open before ph_z) | at least 2 ns | 80.5 | 72.1 | 105 | met |
| sar_share (frame bench) | at least 0.90 | 0.950 | 0.953 | 0.946 | met |
| startup (conversions to discard after vdd alone ramps over 500 ns) | at most 4 | 4 | 4 | 3 | met |
| strongarm_offset (on the SAR plates, ten samples) | -3.3 to 3.3 mV | -2.88 to +2.13 | -3.38 to +1.88 | -2.63 to +2.63 | missed at ss_cold sample 8, pending |
| sampler_vds, sampler_vgs, sampler_vgd (largest voltage across any cds_sampler device, supply at 1.32 V, the range limit's latch started reset and set, a pixel beyond each end of the range) | at most 1.5 V | 1.448, 1.448, 1.446 | 1.462, 1.462, 1.474 | 1.431, 1.431, 1.429 | met |
| sampler_vds_cold, sampler_vgs_cold, sampler_vgd_cold (the same at -20 C) | at most 1.5 V | 1.456, 1.456, 1.454 | | 1.440, 1.440, 1.438 | met |
| logic_reset (Icarus) | 0 unknown outputs | 0 | | | met |
| model (what the SAR keeps, the model against the stage with its core extracted, tt only) | at most 1.5 mV | 0.76 | | | met |
| logic_bench (searches around the model, StrongARM noise on) | 0 failures | 27 of 888 | | | missed, pending |
| logic_quiet (the same searches, noise off) | 0 failures | 0 | | | met |
| flow_violations, flow_setup, flow_hold (cal_search, slow and fast corners, 5% derate) | 0, at least 0 ns, at least 0 ns | 0, 2.96, 0.108 | | | met |
| gain_2ms, inl_2ms (stretch) | 3.96 to 4.04 V/V, at most 2 mV | 4.0029, 1.24 | | | met |
| power_8uw (stretch) | at most 8 uW | 14.24 | | | missed |

The model (doc/model.rst) takes its parameters from block decks that the model bench
runs in the same run, and the logic bench runs cal_search around it: every untrimmed
offset over both banks' span in tenths of an LSB, from start codes -15, 0 and +15,
with the StrongARM's offset and its kT/C noise on each decision (0.44 mV rms, an
estimate from its gate capacitance). With the noise off every search ends within half
an LSB (logic_quiet, a row of the project's own); with it, a few searches whose target
lies near a trial's midpoint end just beyond half an LSB, so the logic_bench row is
missed and listed. The two planted faults of the logic bench (the half step of the
bank under trial in cal_search, and bank b's half-step device drawn at a full step)
are aimed at logic_quiet.

cal_search goes through the stock OpenROAD flow (`make flow`) in about three minutes
of one core. Its SDC times the 2 MS/s stretch with a 500 ns clock, cmp valid 15 ns
before the edge and the codes settled by ph_p, 265 ns after it, under a 5% derate. The
flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners together, and the bench takes the worst slack of each corner on the extracted
layout. Its violations are the detailed router's DRC errors and antenna violations,
the slew, capacitance and fanout violations, and the items of KLayout's minimal DRC of
the GDS. The density and fill rules are left out of that deck because the block has no
fill of its own; they apply to the chip after its fill. The worst setup path is cmp
into the search registers at the slow corner, and the worst hold path is an output at
the fast corner, repaired to the flow's hold margin of 0.1 ns.

The drawn core (signoff/hilt_ramp_core.toml), each block alone on its own bench,
extracted, SIGNOFF PASS in the same run:

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| trim_step_a (zcd, on xp - xn) | 0.68 to 1.24 mV | 0.93 | 0.75 | 1.11 | met |
| trim_step_b (zcd, on xp - xn) | 0.68 to 1.24 mV | 0.91 | 0.74 | 1.15 | met |
| ramp_slope (ramp_source) | at most 1 % | 0.69 | 0.73 | 0.71 | met |
| switch_delay (out_switch) | 2 to 4 ns | 2.52 | 3.34 | 2.27 | met |
| hold_injection (out_switch) | -1.2 to 1.2 mV | 0.07 | 0.05 | 0.08 | met |

The trim step is read on xp - xn; the stage's Cx / (4 C2) of about 1.85 turns it into
an input-referred step. DRC found no violation in the three blocks, LVS matched all
three (zcd 102, ramp_source 84 and out_switch 23 devices), and the extracted wiring is
606, 675 and 37 fF for areas of 5466, 8185 and 596 um2 (doc/core.png). The switch delay
is timed from the trip to the rise of the hold switches' gate, one inverter earlier
than before the plates lost their nMOS.
The sign-off's DRC holds a diffusion to the kit's latch-up spacing (LU.b, 20 um to a
substrate tie) only where no tie is in reach at all; tests/test_latchup.py holds every
part of each n+ diffusion of the three drawn blocks to it, and in the same run they met it.

Every planted fault was caught in that run: the join gate track beside sarp
(tests/faults/out_switch_join_beside_sarp.patch) by the hold_injection row of the drawn
core, C2 drawn as two units by the gain row, and, through the logic bench around the
model with the comparator's noise off (logic_quiet), cal_search enabling the half step
of the bank under trial and bank b's half-step device drawn at a full step, which moves
the model's step_half_b.

The run took 58 minutes of wall time (3467 s, 10:42 to 11:40 UTC, empty HOME), with the
machine otherwise idle, and 420 CPU minutes; the offset bench's conversions cost 62 to
68 s each. Its verdict was SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
stage: the three rows it missed (strongarm_offset, power_saturated and logic_bench) are
all on the pending list. The startup row reads 4 at tt, its limit, where the run of
ea5e846 read 3: the fourth conversion after the supply ramp is 0.51 mV from the settled
result on the held output, against the bench's 0.5 mV. The run is past the 30-minute aim
for CI (pending list).

Recorded runs outside CI, each with its commit. The sweeps of ea5e846 are of the first
circuit with the range limit, before its latch and footer were redrawn; the others are of
earlier circuits, before the range limit (the two of 5c27727 calibrate with
half_a at its earlier length, changed in 64ccbe0), and the row record predates the model's
reworked detector decks (pending list):

| record | what | result |
|---|---|---|
| records/gain_mismatch_tt_ss_cold_ff_hot.md | gain bench, twenty mismatch samples at each corner (ea5e846, core extracted) | 4.0090 to 4.0339 at tt over nineteen, 4.0064 to 4.0411 at ss_cold, 4.0170 to 4.0360 at ff_hot; ss_cold sample 17 above 4.04 and tt sample 7 without an operating point, both pending |
| records/frame_mismatch_tt.md | frame bench, ten mismatch samples at tt (ea5e846, core extracted) | function 1.80 to 7.23 mV, handoff 28.7 to 51.4 mV, hold_margin 68.2 to 85.8 ns over nine, all met; sample 7 without an operating point, pending |
| records/offset_mismatch_tt.md | offset bench on the SAR plates, twenty samples at tt (ee89d17, core extracted) | -1.35 to +0.98 mV trimmed, -0.41 to +6.59 mV untrimmed, all met |
| records/offset_mismatch_ss_cold.md | the same offset bench, twenty samples at ss_cold (bfd610a, the circuit of ee89d17, core extracted) | -1.56 to +0.44 mV trimmed, +4.02 to +11.15 mV untrimmed, all met |
| records/frame_mismatch_ss_cold.md | frame bench, ten mismatch samples at ss_cold (bfd610a, core extracted) | function 2.72 to 9.09 mV, handoff 60.3 to 82.6 mV; sample 10 fails beyond_ok (5.22 uA after a clipped -0.3 V pixel against 4.76 uA), pending |
| records/offset_mismatch_ff_hot.md | the same offset bench, ten samples at ff_hot (5c27727) | -0.62 to +1.65 mV trimmed, -4.64 to +3.88 mV untrimmed, all met |
| records/frame_mismatch_ff_hot.md | frame bench, ten mismatch samples at ff_hot (5c27727) | function 1.80 to 8.53 mV, handoff 42.5 to 60.0 mV, all met |
| records/row_4096.md | 4096 columns through the model, each calibrated by cal_search, mismatch from ten block samples at tt (b76304a, block terms on b6ecfbe, from the model) | trimmed offset -1.22 to +1.35 mV, gain 3.985 to 4.017, 6 cycles, column fixed-pattern noise 0.53 mV, all met |
| benches/crossed/README.rst | block benches at every crossed corner, and the linearity and frame benches at 85 C and 1.08 V, on 5c27727 | ramp slope 4.75 and 5.48 % against 1 %, output switch delay 4.12 and 1.49 ns outside 2 to 4 ns, clipped pixels 23 and 136 mV off their line on the SAR plates at 85 C and 1.08 V (pending); inl there 1.91 and 1.47 mV |

## Use

The project needs the `signoff` command (installed on this machine as
`/usr/local/bin/signoff`), ngspice 45 with its d_cosim and Icarus Verilog support,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under
`$FLOW_HOME` (with its openroad, yosys and KLayout), Python 3, pytest and matplotlib
(`python3 -m pip install pytest matplotlib`; the datasheet's script and its tests import
matplotlib). Only a line `SIGNOFF PASS` from `signoff run` means signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list
`signoff/pending`.

The main job, a calibrated pixel record through the whole stage at the typical
corner (calibration, then pixels at -125, 0, +125, -300 and +300 mV):

    make frame

The tests (pytest, then `signoff run` whole on signoff/hilt_ramp_core.toml and on
signoff/hilt_ramp.toml, after `make layout` has drawn the core):

    make test

The datasheet's plots and results tables are regenerated from a signoff output folder,
which holds one folder for each configuration, and the name of the run that made it:

    make plots RUN=build/signoff RUN_NAME="the clean-clone CI run of commit 530768f"

Other targets: `make rtl`, `make layout`, `make plot` (doc/core.png), `make pytest`,
`make signoff`, `make flow` (cal_search through the OpenROAD flow, in build/flow), each bench at one corner (for example `make inl CORNER=ss_cold`),
`make crossed` (block benches at the crossed corners, recorded in
benches/crossed/README.rst), `make row` (a row of 4096 columns through the model,
with mismatch from block samples, recorded in records/row_4096.md; see Real-number model, Row record) and the recorded mismatch sweeps `make sweep-gain`,
`make sweep-offset` and `make sweep-frame` (20, 20 and 10 samples; choose the corners
with `SWEEP_CORNERS=ff_hot` and the parallel runs with `SWEEP_JOBS=3`), each of which
writes records/BENCH_mismatch_CORNERS.md with every run's figures, failed ones included.

## Layout of the project

| folder | contents |
|---|---|
| spice | one subcircuit a file |
| rtl | cal_search and its d_cosim wrapper |
| flow | the OpenROAD flow of cal_search: its driver script, design configuration, SDC and hooks |
| benches | one ngspice deck for each bench; `harness` holds the stage's surroundings |
| benches/blocks | block testbenches of the first cut, and the StrongARM offset bench of the strongarm_offset row |
| benches/core | short benches of the drawn blocks, one row each in the core configuration |
| benches/crossed | the crossed-corner configuration, its extra decks and the record of its runs |
| layout | KLayout scripts of the drawn core (core.py draws zcd, ramp_source and out_switch) |
| measure | post scripts of the frame and noise benches, and the writer of sweep records |
| signoff | the two configurations, their locked limits and the pending list |
| records | recorded mismatch sweeps, written by measure/record.py |
| tests | pytest tests, the Icarus test of cal_search and the planted faults |
| doc | the datasheet and its plots (written by doc/plots.py), design review findings and design failures |
