# Hilt-Ramp datasheet

Hilt-Ramp is a column amplifier for a CMOS image sensor on IHP SG13G2. It samples a
pixel's reset and signal levels from the column line and hands four times their
difference to the column SAR ADC, as a differential charge on the SAR's two 250 fF
sampling capacitors. It converts one pixel at 1 MS/s from a 1.08 to 1.32 V supply over
-20 to 85 C for under 15 uW.

The charge transfer is zero-crossing based. There is no op-amp. Two cascoded current
sources ramp the outputs toward each other, one up from ground and one down from vdd,
and a zero-crossing detector stops both when the two virtual grounds cross. Between
conversions only two small bias mirrors draw current, and there is no loop to
stabilise.

## Block diagram

```
 pixel -R_sf-+- col -> cds_sampler --- xp, xn ---> zcd --- trip ---+--> ramp_source: both ramps stop
       C_col +         C1 = 4 Cu, C2 = 1 Cu        ^               +--> preamp tail off
                             ^ C2 to outp, outn    |               +--> out_switch opens ~3 ns later
                             |         off_a, off_b, half_a, half_b         |
 ibias -> ramp_source --- outp, outn ---> SAR caps 250 fF --- sarp, sarn ---+-- at vcmo until the trip
          P up, N down, precharge                                  |
                                        strongarm (cal only) <-----+ --- cmp ---> cal_search
```

| block | contents |
|---|---|
| cds_sampler | ten unit MIM capacitors (C1 = 4 Cu and C2 = 1 Cu on each side), bottom-plate sampling, the bootstrapped switch that joins the C1 bottom plates, the calibration short, the output reset and the range limit |
| ramp_source | cascoded P and N sources of about 1.2 uA mirrored from ibias, steered off by trip, with precharge and drain dummies |
| zcd | nMOS pair with a mirror load that carries two 4-bit offset banks and a half step on each side, a threshold stage and an edge-armed trip latch |
| out_switch | holds the SAR plates at vcmo from ph_p until about 3 ns after the trip |
| strongarm | calibration-only comparator that reads the SAR plates after ph_z |
| cal_search | SystemVerilog offset search, signed code -15 to +15 |

## Operation

A conversion is one period of the conversion clock, and the chip provides every phase.
During ph_r the top plate xp is held at vcmi while the C1+ bottom plate follows the column
at its reset level, and xp is released first so its charge is locked at 230 ns. ph_s does
the same for the signal level on the C1- side (xn is held at vcmi from the rise of ph_z in the conversion before).
ph_p then precharges outp to ground and outn to vdd, which puts the differential output
at -vdd, and resets the detector and turns its tail on.

At 520 ns ph_t joins the two C1 bottom plates and the sources start to ramp. When xp
equals xn the differential output is (C1/C2)(Vrst - Vsig) plus the detector's offset,
and the trip stops both sources, cuts the preamplifier tail and, about 3 ns later, opens
the output switch. The SAR's sample is therefore taken with no current flowing in the
switch. For example, a pixel whose signal level is 125 mV below its reset level gives a
held result of +0.51 V and trips at 789 ns (frame bench at tt, stage with its core
extracted, clean-clone CI run of ea5e846). ph_z then returns outp and outn to vcmi, and
the SAR keeps its sample on sarp and sarn until ph_z falls at 475 ns of the next period.

A pixel beyond the dark end trips as the ramps start and gives the rails, about -1.23 V
at tt. A pixel beyond the bright end never crosses, and the sampler's range limit stops
it instead. The limit is an inverter on outp that is autozeroed while ph_z holds outp at
vcmi after the conversion, until ph_r rises. Its input is then lowered by vdd - vcmi
through a capacitor half the size of the one from outp, so it crosses its threshold
again when outp passes (vdd + vcmi)/2. That is about 70 mV past the end of the range at
every supply, because the outputs' common mode sits near vdd/2 while they ramp. The
limit takes the detector's own ph_t low, which forces the trip. A +300 mV pixel is
stopped at 823 ns with a held result of +0.72 V at tt, +0.70 V at ss_cold and +0.64 V
at ff_hot (same run). Where outp cannot reach the limit, the fall of ph_t forces the
trip, so the tail never runs past ph_t. A dummy of the limit's capacitors and gates
loads outn, so that both outputs see the same load.

The detector's offset and the ramp overshoot are trimmed after power-up. cal_search
raises cal, which makes both C1 bottom plates sample vcmi so the input is shorted, and
decides the sign and then four magnitude bits, one conversion each, from the StrongARM's
reading of the SAR plates at ph_c. A search takes six conversions from start at every
corner (calibration row) and holds its code until the next start or reset. trim_load with
trim_in restores a stored code.

The code nulls the offset at the temperature and supply of its search. The offset moves
with the die temperature, so a code found at one end of the temperature range and held at
the other fails the offset row, so the search must be run again (start raised) after the
die temperature has moved.

After power-up the first conversions must be discarded while the held gates of the ramp
sources settle. When vdd alone is ramped from 0 V over 500 ns, with ibias, vcmi and vcmo
present from the start, at most four are needed (startup row). The count holds for that
ramp only. With the supply, the bias and the references ramped together in 0.1 us at
ff_hot, four discarded conversions were not enough.

## Pins

| pin | direction | function |
|---|---|---|
| col | analog in | pixel column, 0.35 to 0.95 V, behind the pixel source follower |
| vcmi | reference in | 0.6 V, common mode of the virtual grounds and reset level of the outputs |
| vcmo | reference in | 0.6 V, common mode that the SAR plates are held at until the trip |
| ibias | current in | 250 nA sunk from the chip's bias (500 nA at 2 MS/s) |
| outp, outn | analog out | outer plates of the SAR's sampling capacitors |
| sarp, sarn | analog in/out | inner plates of the SAR's sampling capacitors |
| ph_r, ph_rd, ph_s, ph_sd, ph_p, ph_t, ph_z, ph_c | digital in | phases, see below |
| cal | digital in | from cal_search, shorts the input and joins the StrongARM to the SAR plates |
| off_a3 to off_a0, off_b3 to off_b0 | digital in | offset banks a and b, from cal_search |
| half_a, half_b | digital in | half-step devices used during the search, from cal_search |
| cmp | digital out | StrongARM decision, to cal_search |
| vdd, vss | supply | 1.08 to 1.32 V |

cal_search has the inputs clk (the conversion clock), rst_n, start, trim_load,
trim_in[4:0] and cmp, and the outputs cal, done, off_a[3:0], off_b[3:0], half_a and
half_b.

## Phase timing

Times are in ns from the start of a 1 MS/s period, as the testbenches drive them through
sg13g2_buf_2 cells.

| phase | on | off | action |
|---|---|---|---|
| ph_r, ph_rd | 10, 10 | 230, 240 | xp to vcmi, C1+ bottom plate to col (reset level) |
| ph_s, ph_sd | 250, 250 | 470, 480 | xn to vcmi, C1- bottom plate to col (signal level) |
| ph_p | 490 | 520 | precharge, detector reset, tail on, output switch closed |
| ph_t | 520 | 890 | bottom plates joined, ramps run until the trip |
| ph_z | 905 | 475 of the next period | outputs to vcmi, the SAR keeps its sample |
| ph_c | 920 | 950 | StrongARM strobe, only while cal is high |
| clk | 960 (rise) | | cal_search takes the decision |

ph_t must end at least 15 ns before ph_z rises, so that a forced trip has opened the
output switch before ph_z moves the outputs. At 2 MS/s every time scales with the
period except the end of ph_t, which stays 15 ns before ph_z (at 437.5 ns).

## Operating conditions

| condition | value |
|---|---|
| supply | 1.08 to 1.32 V, 1.2 V typical |
| temperature | -20 to 85 C |
| conversion rate | 1 MS/s, 2 MS/s as a stretch with ibias at 500 nA |
| input | reset minus signal from -125 to +125 mV for -0.5 to +0.5 V at the output, reset level 0.65 V in the testbenches |
| pixel source | 10 kOhm and 1 pF on the column |
| references | vcmi and vcmo at 0.6 V, each through 2 kOhm and 2 pF |
| load | one 250 fF cap_cmim on each output, with 2 fF of wire on each inner plate |
| bias | ibias of 250 nA sunk by the stage |
| corners | tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, worst-case passives), ff_hot (1.32 V, 85 C, best-case passives) |

## Results

The figures below come from one run of the project's CI on a clean clone of commit
ea5e846 on 2026-12-23, in which `signoff run` ran on both configurations. In that run
zcd, ramp_source and out_switch are simulated from their extracted layouts (capacitance
only), while cds_sampler and strongarm are schematics with estimated wire and plate
loads. Every figure of a stage bench is therefore from the stage with its core
extracted, and the StrongARM's own offset is from its schematic alone. The model row
compares the real-number model, whose parameters come from block decks in the same
run, with the stage, and the logic rows run cal_search's RTL in Icarus around that
model. Offset rows take five fixed-seed mismatch samples at each corner, and the
StrongARM's row takes ten. Every stage bench reads what the SAR keeps at the end of its
hold.

Three rows are missed in this run, and each is on the pending list with what has been
found so far. The StrongARM's own offset reads -3.375 mV at ss_cold sample 8 against
3.3 mV. A row of bright pixels beyond the range draws 16.63 uW at tt against 15 uW
(power_saturated), and the logic bench ends 27 of its 888 searches just beyond half an
LSB, all from the comparator's noise (with the noise off, none). Of the stretch rows,
power_8uw is missed (14.24 uW against 8 uW) and gates nothing. The run ended in SIGNOFF
FAIL only because the memory row, met at every corner since the range limit, still
stood on the pending list, and the row has been taken off the list since.

<!-- results begin -->

The tables below are generated by doc/plots.py from the values.csv of the clean-clone CI run of commit 3d4e2db on 2026-12-24.
The margin is the distance inside the nearest limit of the specification (negative outside it), taken at the worst sample where a row has several.

### Stage

| row | corner | value | limit | margin | source | status |
|---|---|---|---|---|---|---|
| gain | tt | 4.017 V/V | 3.96 to 4.04 V/V | 0.02274 V/V | core extracted | met |
| gain | ss_cold | 4.019 V/V | 3.96 to 4.04 V/V | 0.02061 V/V | core extracted | met |
| gain | ff_hot | 4.024 V/V | 3.96 to 4.04 V/V | 0.01630 V/V | core extracted | met |
| inl | tt | 0.2719 mV | at most 2 mV | 1.728 mV | core extracted | met |
| inl | ss_cold | 0.3097 mV | at most 2 mV | 1.690 mV | core extracted | met |
| inl | ff_hot | 0.1113 mV | at most 2 mV | 1.889 mV | core extracted | met |
| offset | tt | -1.216 to +0.3981 mV (5 samples) | -2.5 to 2.5 mV | 1.284 mV | core extracted | met |
| offset | ss_cold | -0.8598 to +0.3894 mV (5 samples) | -2.5 to 2.5 mV | 1.640 mV | core extracted | met |
| offset | ff_hot | -0.8997 to +0.2586 mV (5 samples) | -2.5 to 2.5 mV | 1.600 mV | core extracted | met |
| offset_untrimmed | tt | 2.395 to 4.177 mV (5 samples) | none |  | core extracted | reported |
| offset_untrimmed | ss_cold | 6.751 to 8.840 mV (5 samples) | none |  | core extracted | reported |
| offset_untrimmed | ff_hot | 0.06268 to 1.721 mV (5 samples) | none |  | core extracted | reported |
| noise | tt, 27 C | 299.2 uVrms | at most 450 uVrms | 150.8 uVrms | core extracted | met |
| noise | tt, 85 C | 368.5 uVrms | at most 450 uVrms | 81.48 uVrms | core extracted | met |
| power | tt | 14.24 uW | at most 15 uW | 0.7587 uW | core extracted | met |
| calibration | tt | 6 cycles | at most 12 cycles | 6 cycles | core extracted | met |
| calibration | ss_cold | 6 cycles | at most 12 cycles | 6 cycles | core extracted | met |
| calibration | ff_hot | 6 cycles | at most 12 cycles | 6 cycles | core extracted | met |
| function_tt | tt | 2.940 mV | at most 17 mV | 14.06 mV | core extracted | met |
| function | tt | 2.940 mV | at most 17 mV | 14.06 mV | core extracted | met |
| function | ss_cold | 4.794 mV | at most 17 mV | 12.21 mV | core extracted | met |
| function | ff_hot | 4.476 mV | at most 17 mV | 12.52 mV | core extracted | met |
| handoff | tt | 34.76 mV | at most 120 mV | 85.24 mV | core extracted | met |
| handoff | ss_cold | 67.04 mV | at most 120 mV | 52.96 mV | core extracted | met |
| handoff | ff_hot | 45.41 mV | at most 120 mV | 74.59 mV | core extracted | met |
| model | tt | 0.7619 mV | at most 1.5 mV | 0.7381 mV | model against the stage | met |
| logic_bench | tt | 27 failures | at most 0 failures | -27 failures | RTL around the model | missed, on the pending list |
| logic_reset | tt | 0 outputs | at most 0 outputs | 0 outputs | RTL around the model | met |
| flow_violations | tt | 0 violations | at most 0 violations | 0 violations | OpenROAD flow | met |
| flow_setup | tt | 2.959 ns | at least 0 ns | 2.959 ns | OpenROAD flow | met |
| flow_hold | tt | 0.1084 ns | at least 0 ns | 0.1084 ns | OpenROAD flow | met |
| gain_2ms | tt | 4.003 V/V | 3.96 to 4.04 V/V | 0.03709 V/V | core extracted | met (stretch) |
| inl_2ms | tt | 1.245 mV | at most 2 mV | 0.7551 mV | core extracted | met (stretch) |
| power_8uw | tt | 14.24 uW | at most 8 uW | -6.241 uW | core extracted | missed (stretch) |
| hold_margin | tt | 80.47 ns | at least 2 ns | 78.47 ns | core extracted | met |
| hold_margin | ss_cold | 72.06 ns | at least 2 ns | 70.06 ns | core extracted | met |
| hold_margin | ff_hot | 105.1 ns | at least 2 ns | 103.1 ns | core extracted | met |
| startup | tt | 4 conversions | at most 4 conversions | 0 conversions | core extracted | met |
| startup | ss_cold | 4 conversions | at most 4 conversions | 0 conversions | core extracted | met |
| startup | ff_hot | 3 conversions | at most 4 conversions | 1 conversions | core extracted | met |
| sampler_vds | tt, vdd=1.32 | 1.448 V | at most 1.5 V | 0.05220 V | core extracted | met |
| sampler_vds | ss_cold, vdd=1.32 | 1.462 V | at most 1.5 V | 0.03820 V | core extracted | met |
| sampler_vds | ff_hot, vdd=1.32 | 1.431 V | at most 1.5 V | 0.06910 V | core extracted | met |
| sampler_vgs | tt, vdd=1.32 | 1.448 V | at most 1.5 V | 0.05220 V | core extracted | met |
| sampler_vgs | ss_cold, vdd=1.32 | 1.462 V | at most 1.5 V | 0.03820 V | core extracted | met |
| sampler_vgs | ff_hot, vdd=1.32 | 1.431 V | at most 1.5 V | 0.06910 V | core extracted | met |
| sampler_vgd | tt, vdd=1.32 | 1.446 V | at most 1.5 V | 0.05410 V | core extracted | met |
| sampler_vgd | ss_cold, vdd=1.32 | 1.474 V | at most 1.5 V | 0.02610 V | core extracted | met |
| sampler_vgd | ff_hot, vdd=1.32 | 1.429 V | at most 1.5 V | 0.07110 V | core extracted | met |
| sampler_vds_cold | tt, vdd=1.32 -20 C | 1.456 V | at most 1.5 V | 0.04410 V | core extracted | met |
| sampler_vds_cold | ff_hot, vdd=1.32 -20 C | 1.440 V | at most 1.5 V | 0.06030 V | core extracted | met |
| sampler_vgs_cold | tt, vdd=1.32 -20 C | 1.456 V | at most 1.5 V | 0.04410 V | core extracted | met |
| sampler_vgs_cold | ff_hot, vdd=1.32 -20 C | 1.440 V | at most 1.5 V | 0.06030 V | core extracted | met |
| sampler_vgd_cold | tt, vdd=1.32 -20 C | 1.454 V | at most 1.5 V | 0.04600 V | core extracted | met |
| sampler_vgd_cold | ff_hot, vdd=1.32 -20 C | 1.438 V | at most 1.5 V | 0.06230 V | core extracted | met |
| memory | tt | 0.1889 mV | at most 0.5 mV | 0.3111 mV | core extracted | met |
| memory | ss_cold | 0.3389 mV | at most 0.5 mV | 0.1611 mV | core extracted | met |
| memory | ff_hot | 0.1688 mV | at most 0.5 mV | 0.3312 mV | core extracted | met |
| sar_share | tt | 0.9497 V/V | at least 0.9 V/V | 0.04975 V/V | core extracted | met |
| sar_share | ss_cold | 0.9531 V/V | at least 0.9 V/V | 0.05307 V/V | core extracted | met |
| sar_share | ff_hot | 0.9455 V/V | at least 0.9 V/V | 0.04552 V/V | core extracted | met |
| logic_quiet | tt | 0 failures | at most 0 failures | 0 failures | RTL around the model | met |
| power_saturated | tt | 16.63 uW | at most 15 uW | -1.627 uW | core extracted | missed, on the pending list |
| strongarm_offset | tt | -2.875 to +2.125 mV (10 samples) | -3.3 to 3.3 mV | 0.4250 mV | schematic | met |
| strongarm_offset | ss_cold | -3.375 to +1.875 mV (10 samples) | -3.3 to 3.3 mV | -0.07500 mV | schematic | missed, on the pending list |
| strongarm_offset | ff_hot | -2.625 to +2.625 mV (10 samples) | -3.3 to 3.3 mV | 0.6750 mV | schematic | met |

- core extracted: out_switch, ramp_source and zcd from the extracted layout (capacitance only), cds_sampler and strongarm as schematics with estimated wire loads.
- model against the stage: `python3 -m model.bench`, the model with parameters from block decks (core extracted) against the stage with its core extracted.
- RTL around the model: `python3 -m model.logic`, cal_search's RTL in Icarus around the model, with parameters from block decks (core extracted).
- OpenROAD flow: `sh flow/run.sh`, cal_search through the stock flow, slow and fast Liberty corners.
- schematic: strongarm as a schematic with estimated wire loads.

### Drawn core, each block alone on its own bench

| row | corner | value | limit | margin | source | status |
|---|---|---|---|---|---|---|
| trim_step_a | tt | 0.9289 mV | 0.68 to 1.24 mV | 0.2489 mV | extracted | met |
| trim_step_a | ss_cold | 0.7549 mV | 0.68 to 1.24 mV | 0.07489 mV | extracted | met |
| trim_step_a | ff_hot | 1.105 mV | 0.68 to 1.24 mV | 0.1347 mV | extracted | met |
| trim_step_b | tt | 0.9050 mV | 0.68 to 1.24 mV | 0.2250 mV | extracted | met |
| trim_step_b | ss_cold | 0.7398 mV | 0.68 to 1.24 mV | 0.05979 mV | extracted | met |
| trim_step_b | ff_hot | 1.149 mV | 0.68 to 1.24 mV | 0.09109 mV | extracted | met |
| ramp_slope | tt | 0.6898 % | at most 1 % | 0.3102 % | extracted | met |
| ramp_slope | ss_cold | 0.7311 % | at most 1 % | 0.2689 % | extracted | met |
| ramp_slope | ff_hot | 0.7148 % | at most 1 % | 0.2852 % | extracted | met |
| switch_delay | tt | 2.516 ns | 2 to 4 ns | 0.5157 ns | extracted | met |
| switch_delay | ss_cold | 3.341 ns | 2 to 4 ns | 0.6592 ns | extracted | met |
| switch_delay | ff_hot | 2.267 ns | 2 to 4 ns | 0.2670 ns | extracted | met |
| hold_injection | tt | +0.07015 mV | -1.2 to 1.2 mV | 1.130 mV | extracted | met |
| hold_injection | ss_cold | +0.04661 mV | -1.2 to 1.2 mV | 1.153 mV | extracted | met |
| hold_injection | ff_hot | +0.08282 mV | -1.2 to 1.2 mV | 1.117 mV | extracted | met |

- extracted: out_switch, ramp_source and zcd from the extracted layout (capacitance only).

### Plots

![transfer.png](transfer.png)

Held output against input at each corner, and the INL of what the SAR keeps, output-referred, against the held output (inl bench, stage with its core extracted, the clean-clone CI run of commit 3d4e2db on 2026-12-24).

![offset.png](offset.png)

Input-referred offset before and after trim, each mismatch sample at each corner (offset bench, stage with its core extracted, the clean-clone CI run of commit 3d4e2db on 2026-12-24).

![noise.png](noise.png)

Input-referred noise terms against temperature at tt, an estimate from .noise and kT/C (noise bench, stage with its core extracted, the clean-clone CI run of commit 3d4e2db on 2026-12-24).

![trip.png](trip.png)

Trip time against input in the calibrated frame, the clipped pixels at -300 and +300 mV included (frame bench, stage with its core extracted, the clean-clone CI run of commit 3d4e2db on 2026-12-24).

![startup.png](startup.png)

SAR plates against their settled value after vdd alone ramps up over 500 ns with no forced reset, and the count of conversions to discard at each corner (startup bench, stage with its core extracted, the clean-clone CI run of commit 3d4e2db on 2026-12-24).

![power.png](power.png)

Supply power of the whole stage at tt as the power bench measures it (power bench, stage with its core extracted, the clean-clone CI run of commit 3d4e2db on 2026-12-24).

<!-- results end -->


In the same run the drawn core had no DRC violation and matched in netgen LVS
(zcd 102, ramp_source 84 and out_switch 23 devices). Every part of each n+ diffusion of
the three blocks lies within the kit's latch-up spacing (LU.b, 20 um) of a substrate tie
(tests/test_latchup.py, in the same run); the sign-off's DRC flags a diffusion against
that rule only where no tie is in reach at all.

![core.png](core.png)

The drawn core (zcd, ramp_source and out_switch, left to right), drawn by `make plot`
from the layout that `make layout` writes.

## Power by block

The stage has one supply, and no bench measures the power of a block, so power by block
is not measured. The power bench gives the whole stage's supply power at tt: 14.24 uW
averaged over its first three conversions (one of them clipped) and 16.63 uW over a row of
bright pixels beyond the range (clean-clone CI run of ea5e846, core extracted). The table below is the budget of the
architecture's plan, an estimate made before the design. It leaves out the refresh of the
ramp sources' held gates while ph_t is low (about 1.8 uW, Design review findings, E1) and
does not account for the measured idle power.

| item | estimate (uW) |
|---|---|
| bias mirrors, static | 1.2 |
| ramp charge, 2 x 360 fF x vdd^2 x 1 MHz | 1.0 |
| preamplifier tail, 12 uA for about 200 ns on average | 2.9 |
| latch, switch drivers and switch gates | 1.2 |
| StrongARM and logic idle | 0.2 |
| total | 6.5 |

## Regenerating the results

The results tables and the plots above are written by doc/plots.py from a run's output
folder, which holds one folder for each configuration:

    make plots RUN=build/signoff RUN_NAME="the clean-clone CI run of commit ea5e846 on 2026-12-23"

The script fails when an input is missing or cannot be read, and leaves the datasheet as
it was.
