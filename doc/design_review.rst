Design review findings
======================

The plan was reviewed before design work started, and a second review of the plan
added two cases (C1 and C2). The first cut was then reviewed as built (D1 to D8), and
so was the stage with its core drawn and extracted (E1 to E9). This table keeps each
finding that held, what was done about it and the run that covers it. "not yet" names
the part of the work that will bring the check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A sign-only search ends on the code below the target and leaves up to a whole
       trim step (3.2 mV against 2.5 mV at ss_cold).
     - serious
     - A half-step device is on during every trial, so the search rounds to the
       nearest code. done rises six conversions after start (calibration row).
     - Icarus test of cal_search (every tenth of a step, both signs, every carry);
       offset and calibration benches; the offset row over five mismatch samples a
       corner in CI, and the recorded offset sweeps in records/ (twenty samples at
       tt and at ss_cold, ten at ff_hot on an earlier circuit).
   * - R2
     - A pixel beyond the range never trips, burns the tail all cycle and reads as
       dark.
     - serious
     - The fall of ph_t forces the trip (edge-armed, so the ph_p to ph_t edge cannot
       glitch it), and the tail is off by the end of ph_t.
     - frame bench: samples at -300 and +300 mV must land past their end of the range
       with the supply back to idle by the end of ph_c (930 to 950 ns, after the
       sampler's bootstrap has recharged); power bench has one such conversion.
   * - R3
     - The StrongARM on the outputs loads them and calibrates a quantity the SAR does
       not hold.
     - serious
     - The StrongARM reads sarp and sarn through switches closed only with cal. The
       trip stops sources and tail first and opens the output switch about 3 ns later.
     - offset and calibration benches; frame bench prints the trip time of its
       +125 mV sample. Every corner: not yet (corner sweeps).
   * - R4
     - The output common mode floats, about 22 mV of drift per 1% of P and N mismatch.
     - serious
     - sarp and sarn are held at vcmo through the ramp and released after the trip.
     - handoff row (frame bench, cm_error_mv). Mismatch at every corner: not yet.
   * - R5
     - The CPU budget never counted conversions.
     - serious
     - Conversion count per bench, start codes chained in one deck, offset samples cut
       to five, the fault aimed at the gain bench (its two measured conversions after
       the discarded ones).
     - Every bench prints its conversion count and CPU seconds; CI prints its wall
       time.
   * - R6
     - Noise estimate with too small a virtual-ground capacitance and too narrow a
       bandwidth.
     - minor
     - Cx is measured at the crossing bias by an AC run, and the preamplifier density
       is integrated to 1/(2 t_d) with t_d from a transient at the same corner.
     - noise bench prints every term, Cx and t_d; measure.noise is tested with a known
       case.
   * - R7
     - Capacitor ratio mismatch under-counted with 39.7 um2 units.
     - minor
     - Units of 50 um2 (7.07 um square).
     - gain row; records/gain_mismatch_tt_ss_cold_ff_hot.md, twenty samples at every
       corner with the core extracted, on ea5e846, 4.006 to 4.041 (ss_cold sample 17
       above 4.04 and tt sample 7 without an operating point, both listed).
   * - C1
     - One half-step device shifts the threshold the same way for both signs, so a
       search of negative sign ends one code short (-5.4 steps ends at -4).
     - serious
     - The detector has a half-step device on each side (half_a, half_b), and
       cal_search enables the one opposite the bank under trial.
     - Icarus test of cal_search over both signs; calibration bench.
   * - C2
     - The calibration row counted cycles only. A search that failed to clear the old
       code would end far from the target and still pass.
     - serious
     - start clears the code before the sign decision. The calibration bench prints a
       failing count (99) unless both searches, from -15 and +15, end within one code
       of each other with a trimmed offset within 2.5 mV.
     - calibration bench.
   * - D1
     - The held result was read at 904 ns, before ph_z, where a late output switch is
       invisible. A trip forced at the end of ph_t (900 ns) opened the switch at
       905.0 ns at ss_cold and 906.2 ns at ss, 85 C, 1.08 V, after ph_z, and the SAR
       then kept 0.29 V of a 0.79 V result.
     - serious
     - Confirmed on the schematic (ss, 85 C, 1.08 V: switch open at 904.9 ns, the SAR
       plates after ph_z kept 0.38 of the held result against 0.93 in range). ph_t now
       ends at 890 ns, so a forced trip opens the switch about 5 ns later and 10 ns
       before ph_z. Every stage bench reads the SAR plates after ph_z as well (915 ns)
       and fails any conversion whose SAR reading lies more than 5 mV off the line
       through the in-range ones.
     - gain and inl benches (sar_off_mv), frame bench (held_ok, switch_margin_ns and
       the project's hold_margin row, at least 2 ns); crossed corners.
   * - D2
     - Linearity and gain started on the first conversion after the operating point
       and stepped monotonically, so a memory term was absorbed by the end-point fit.
     - minor
     - The gain, inl and fast benches first discarded one conversion; they now discard
       ten at 0 V, because the ramp sources' sampled gates take about ten conversions
       to settle from the operating point and the creep read as a bow on the drawn
       core (Design failures, linearity read while the stage was still settling). The inl and fast benches visit the eleven levels in a
       jumping order and print memory_mv, level 0 V after the +0.5 V end less level
       0 V after the -0.5 V end, as the SAR plates keep it after ph_z.
     - inl and fast benches (memory_mv). The drawn zcd first brought +3.1 mV of
       memory at ss_cold (coupling between xp and xn in its routing); with the vss
       shield between them the inl bench read +0.27 to +0.30 mV at all three corners,
       but that figure still carried the start-up creep. With ten conversions
       discarded it reads +0.94 to +1.00 mV (README, results), about 0.1% of the last
       conversion's output.
   * - D3
     - At the stop the output cascodes conducted backwards from their parked sources
       into an output near its rail, which compressed the top of the range (inl
       2.55 mV at ss_cold).
     - serious
     - Confirmed on the schematic: between trip and hold the output moved by +3.0 mV
       mid-range and -1.7 mV at the top at ss, 85 C, 1.08 V. Switching the cascode
       gates off was tried first; their gate-drain overlap kicked each output by about
       8 mV and the gate's charge sharing slowed the ramp start, which moved the gain to
       4.044 at ss_cold. The fix kept removes the park devices of the output cascodes,
       so a stopped cascode cuts itself off in the forward direction and nothing flows
       backwards. The move between trip and hold is now 12.6 to 13.0 mV over the range
       at ss_cold (a constant, trimmed with the offset), and inl at ss_cold is 0.77 mV
       on the schematic. With the core extracted the linearity row read 3.36 mV at
       ss_cold, which we first put down to the drawn detector's longer delay; it was
       the start-up creep read by the bench (D2).
     - inl row at every corner; crossed corners.
   * - D4
     - The handoff common mode was taken at the trip edge, before the outputs move.
     - minor
     - cm_error_mv is the worse of the output common mode when the output switch opens,
       against vdd/2, and the SAR plates' common mode after ph_z, against vcmo, over all
       five frame samples.
     - handoff row (frame bench).
   * - D5
     - No transient set a maximum step, so every run stepped at 0.2 ns or less.
     - serious
     - Every transient now gives its maximum step: 1 ns at 1 MS/s and 0.5 ns at
       2 MS/s, chosen on the gain bench at tt (held results at 1 ns and at 0.5 ns within
       0.05 mV; at 2 ns they were 0.37 mV off). The noise bench's delay transient uses
       0.5 ns (its 85 C figure agreed within 0.01 uV at 0.25 ns). The step later had
       to come down to 0.5 ns everywhere, because runs with the input shorted stopped at
       1 ns (Design failures, transients stopped with a time step too small). On the schematic a conversion then cost about 30 s of
       one core at tt with the machine partly loaded, against 68 s before; with the
       drawn core extracted (about 510 devices where the schematic had 200) it costs 66
       to 117 s in the clean-clone CI run with eight simulations sharing the machine.
       The 10 s aim was not reached: device evaluation takes over 90% of the time (about
       4.8 ms a Newton iteration for some 400 PSP devices on the schematic, 3.4
       iterations a time point), and the phase edges alone take about 1,300 time points
       a conversion. Profiled again alone at tt on the extracted core of 083fd1d (gain bench, one
       conversion): 54 s, of which 43 s is device evaluation, for 2,708 accepted time
       points and 7,680 Newton iterations. The extraction gives each finger its own
       device (zcd 313 devices on 127 distinct connections, ramp_source 140 on 69,
       out_switch 48 on 35, dummies included), and the kit's PSP model costs about
       10 us a device and iteration. A 1 ns step kept the gain bench's held results
       within 0.08 mV of 0.5 ns and saved 26%, but it stopped runs before; 2 ns was
       0.18 mV off. Two more attempts on the offset bench at tt (nine conversions,
       run side by side on the loaded machine against the unchanged deck's 563 s of
       CPU): ngspice's KLU solver in place of its default sparse solver, 559 s, as the
       solver is not where the time goes; and reltol 1e-3 in place of 1e-4, 359 s, with
       both figures within 0.04 mV (untrimmed 4.149 against 4.160 mV, trimmed -0.095
       against -0.129 mV). The tolerance was not changed: a third less is far from the
       aim, and it would need every bench's figures checked against 1e-4 first. With
       three recorded attempts the aim stays printed as unmet on the pending list,
       at its best figure of 54 s alone.
     - every bench prints its conversion count and CPU seconds.
   * - D6
     - Noise margin after extraction: 420 uV at 85 C against 450 on the schematic,
       and the drawn wiring adds to the virtual-ground capacitance.
     - minor
     - Measured on the drawn core: Cx grows from 571 to 598 fF at 85 C, but the drawn
       detector is slower (t_d 15.5 ns against 8.9 ns), which halves the bandwidth the
       preamplifier's noise is integrated over. In the clean-clone CI run of 660713c
       (zcd, ramp_source and out_switch extracted) the estimate was 332 uV at 85 C and
       283 uV at 27 C, against 434 and 377 uV on the schematic of the first cut. No
       design change was needed.
     - noise row, which simulates the extracted netlists.
   * - D7
     - The crossed corner slow, hot and 1.08 V makes D1 and D3 worst, and no locked
       corner runs it.
     - serious
     - The D1 and D3 cases were first confirmed there (see above). Every block's short
       bench was run once at the crossed corners, and the frame bench at the two worst;
       the record is in Crossed corners.
     - make crossed (recorded, outside CI).
   * - D8
     - The trimmed offset missed beyond the fifth mismatch sample (+2.90 mV in sample
       14 at ff_hot).
     - serious
     - Found with a probe that alternates conversions through the column switches and
       through the cal path at a fixed code: at ff_hot over eleven samples the cal path
       read 0.97 to 1.33 mV (input-referred) above the column path, at tt 0.85 mV. With
       the StrongARM's input switches held open the difference at tt fell to 0.22 mV,
       so the comparator's input pair, joined to the SAR plates through the whole
       calibration conversion, loaded them through the hold. The StrongARM now reads the
       plates only from ph_z to ph_c, with its gates parked at vcmo outside that
       window; the difference at tt is 0.25 mV. Five samples at ff_hot on the schematic
       then end at -0.45 to +1.50 mV.
       The offset bench read the held result before ph_z, which sits about 1.5 mV
       (input-referred) above what the calibration nulls on the SAR plates; it now
       reads the plates after ph_z (Design failures, offset read on the held result
       before ph_z), and so does the calibration
       bench's check of its trimmed offsets. Its five samples a corner in the
       clean-clone run of 6fbe4ac still ended at -2.10 mV (ff_hot) and a probe of
       the decisions found the remaining term: the StrongARM's own offset, 2.3 mV
       sigma on the SAR plates (0.7 mV input-referred), set by its latch. The latch
       devices now have eight times the area (1.05 mV sigma over ten samples at tt), and
       a row of the project's own, strongarm_offset, holds the comparator's offset
       within 3.3 mV on the plates over ten samples at each corner. The cal path's
       difference from the column path (at most 0.4 mV input-referred) and the
       start-up creep after the search (about 0.3 mV) were measured and left as they
       are (Design failures, calibration path narrower than the column path).
       The cal path itself read up to 1.3 mV higher on the plates than the column
       path at the same code (0.4 mV input-referred), because its bottom-plate
       switches were a quarter of the col switches; they are now the same devices, and
       the difference at ff_hot, sample 4, fell from 1.27 to -0.05 mV (Design
       failures, calibration path narrower than the column path).
     - offset row (five samples in CI) and strongarm_offset row (ten samples a
       corner in CI); make sweep-offset records twenty samples at a corner.
       records/ (ee89d17 and bfd610a, core extracted, before the range limit): all
       twenty samples within -1.35 and +0.98 mV at tt and within -1.56 and +0.44 mV at
       ss_cold. Ten samples at ff_hot (5c27727, an earlier circuit) within -0.62 and
       +1.65 mV, where the sweep of 5f43b39 had three of twenty above 2.5 mV. The
       offset has not been swept on the circuit with the range limit (pending list).
   * - E1
     - The drawn ramp source made a start-up creep that the schematic did not have:
       conversions at 0 V at tt rose 21.9, 25.9 ... 29.6 mV, keeping 0.70 of what was
       left each conversion, because the extraction coupled refresh_b to hold_n by
       0.55 fF against 0.06 fF from refresh (and refresh to hold_p by 0.57 fF).
     - serious
     - Confirmed on the extraction. Each hold switch had its gate bar beside the
       mirror's side while its dummy has the held node on both sides; each switch now has
       the held node on its gate bar's side (0.33 and 0.35 fF from refresh and refresh_b
       onto hold_n, 0.49 and 0.46 fF onto hold_p), and dump_n and ibias couple under
       0.01 fF. The rest of the creep came from the 10 GOhm convergence shunt on every
       finger of the drawn bottoms (Design failures, convergence shunt drained the
       drawn held gates). The sources now dump and the held
       gates follow the mirror for all the time ph_t is low, 630 ns a conversion, for
       about 1.8 uW: from the operating point the stage is within 0.1 mV of its settled
       result from the second conversion (probe at tt, core extracted). From a supply
       ramped up with no forced reset it still needed 7 conversions at tt, because the N
       output cascodes' line rose at 62.5 nA into 600 fF for about 4 us. A comparator
       against ibias now lifts the line through a weak follower while it is more than
       about 50 mV low, and vgn lost its capacitor (Design failures, N cascode line rose
       for four microseconds after power-up): 4, 4 and 3 conversions at tt, ss_cold and
       ff_hot (startup bench, core extracted, each run alone on 60b2db2).
     - startup row (at most 4 conversions) at every locked corner; every stage bench
       discards two conversions after its reset operating point (the discard parameter
       of the stage's harness), within that limit, and starts its searches after them.
   * - E2
     - Memory through the bias lines: the output cascodes' gates sat on ibias and
       vcasp, so the output steps reached the reference branches and ph_p copied them
       onto the held gates (a 0 V pixel read +0.61 and -0.89 mV after clipped ones).
     - serious
     - The output cascodes now have lines of their own, vcasn_out and vcasp_out,
       each a copy of its reference diode fed from the other side at 62.5 nA, with four
       and one 150 fF capacitors. On the ramp source alone vgn now sits within 0.14 mV
       after clipped conversions, against 1.5 mV (block bench, extracted). The stage's
       memory then showed in the sampled input: xn floated between conversions where
       the last ph_z left it and stepped back to vcmi at the start of ph_s, after xp was
       locked, and the drawn detector carried about 0.35 % of that step into xp. xn is
       now held at vcmi from the start of ph_r (Design failures, memory left in the
       sampled inputs). The inl bench at tt then reads memory_mv 0.31 mV and inl
       0.23 mV, against 2.78 and 0.58 mV (core extracted, run alone on 60b2db2).
     - inl bench, which now puts a clipped pixel at each end before a 0 V one and
       prints memory_mv as the spread of the 0 V conversion after each end of the
       range and after each clipped pixel; the project's memory row (at most 0.5 mV,
       output-referred) at every locked corner.
   * - E3
     - Benches read the SAR plates 10 ns after ph_z, while the SAR holds them until
       ph_z falls at 475 ns of the next period, and 445ff26 had eased the frame's 5 mV
       gate beyond the range after it failed.
     - serious
     - Every stage bench now reads the plates at 470 ns of the next period (0.47 of a
       period at 2 MS/s), the frame takes its error there, referred to the output
       through the in-range share (the held result before ph_z is printed as
       held_error_mv), and the 5 mV gate holds for every sample again. The plates of
       a clipped pixel leaked at ff_hot through the off nMOS on the plate that ph_z
       pushes to ground (18 nA in each joining nMOS, against about 2 nA that 5 mV over
       the hold allows). Every device on the plates is now a pMOS, and the -300 mV
       pixel's plates move 1.24 mV over the hold instead of 109 mV. The clipped
       outputs then still moved by about 0.1 V after the switch opened, through the
       ramp source's drain dummies, which now have both diffusions on their output
       (Design failures, clipped pixel's plates leak through the open switch at 85 C).
       The frame at ff_hot reads kept_off_mv 2.45 and error_mv 2.96 (core extracted,
       bench run on b828b03), where it read 112.9 and 999. With its input switches
       pMOS only, the StrongARM's own offset spread wider: -3.38 to +1.88 mV at
       ss_cold over ten samples, against the project's 3.3 mV row (clean-clone run of
       530768f, pending list); the trimmed offset and calibration rows still hold.
     - frame bench (error_mv, kept_off_mv, held_ok) at every locked corner; gain and
       inl benches (sar_off_mv, clip_off_mv).
   * - E4
     - The drawn output switch coupled the SAR plates (10.25 fF between them), so they
       kept 0.847 of the held result against 0.929 on the schematic.
     - serious
     - The plates' tracks no longer run side by side, each joining device is one
       comb with each plate on its own bar and end, and the joining devices were halved
       (nMOS 2 um, pMOS 3 um a half; at ss_cold the pMOS still settles 5.6 time
       constants before the switch opens). Extracted, the plates couple 2.56 fF to each
       other, and the frame bench reads a share of 0.926 at ss_cold and 0.913 at ff_hot
       (runs alone on b39c7b4 with the halved devices). With the plates' nMOS taken
       out for E3 the share is 0.950, 0.953 and 0.946 at tt, ss_cold and ff_hot (frame
       bench runs on 650cc44 and, at ff_hot, b828b03).
     - the project's sar_share row (frame bench, sar_ratio at least 0.90) at every
       locked corner.
   * - E5
     - CI headed for its limit: about 404 conversions, 81 minutes loaded.
     - serious
     - Each bench discards two conversions after its reset operating point instead of
       ten, within the startup row's 4, and its searches start after them; the reads at the end of the SAR's hold add half a period to each
       deck, and the inl bench adds four conversions for its clipped pixels. reltol
       was checked by a convergence run at tt on f6a88e8: 1e-3 saved 25% on the gain and
       inl benches and kept the gain bench's held results within 0.06 mV, but moved the
       inl bench's conversions by up to 0.87 mV (inl 0.87 against 0.47 mV), so reltol
       stays at 1e-4. The clean-clone run of 530768f took 75 minutes for 364
       conversions (81 s of one core each, loaded), against 92 minutes for the landing
       run of 5768ea0 and the 30-minute aim.
     - every bench prints its conversion count and CPU seconds; the README gives the
       clean-clone run's wall time; the CI time stays on the pending list against the
       30-minute aim.
   * - E6
     - At 2 MS/s the phases scaled, so ph_t ended 7.5 ns before ph_z, and the fast
       bench had no clipped sample.
     - minor
     - ph_t now falls 15 ns before ph_z at any rate (it ends at 437.5 ns of a 500 ns
       period), and the fast bench runs the inl bench's levels, clipped pixels
       included.
     - fast bench (gain_2ms, inl_2ms, its memory_mv and clip_off_mv).
   * - E7
     - Power of a row of clipped pixels, and the sampler's bootstrap drawing about
       75 uA for 10 ns after ph_z at ss_cold.
     - minor
     - The bootstrap's charge pMOS fed the off cascode through the boot_top pMOS while
       boot_gate was pulled down; a pMOS now lifts boot_ctl with the fall of join, so
       boot_top is cut off first. On the sampler's block bench the current after the
       edge fell from 75.9 to 9.1 uA at ss_cold and from 97.9 to 3.0 uA at tt
       (schematic). The power bench adds three clipped conversions and prints
       power_saturated_uw.
     - the project's power_saturated row (at most 15 uW at tt).
   * - E8
     - Matching in layout: pref and nfeed half a pitch either side of the P bottoms'
       centroid, the vgp feed off the ibias diode's centroid, the threshold stage's
       nMOS mirror side by side.
     - minor
     - pref is now two units drawn on either side of the P bottoms' centroid, with
       nfeed at the centroid, and the vgp feed two units common-centroid with the ibias
       diode's two. The threshold stage's nMOS mirror is two fingers a device, drawn ABBA
       between dummies (trim steps moved by 0.02 mV at most).
     - LVS of the drawn core; the core's trim step and slope rows.
   * - E9
     - rshunt of 10 GOhm on every node leaked about 0.2 mV a microsecond from a held
       node at 0.6 V.
     - minor
     - We ran the offset bench's operating point over its five mismatch samples at each
       locked corner (commit 1025bd2 with the kit path of 56ba5a5). With no shunt,
       ff_hot sample 1 had no operating point, and with 1e12 Ohm ss_cold sample 3 had
       none; with 1e11 and 3e11 Ohm all fifteen converged. The
       stage now runs with 3e11 Ohm, which leaks about 2 pA from a node at 0.6 V, about
       0.008 mV a microsecond on a SAR plate (0.005 mV over the SAR's hold).
     - every stage bench.
   * - F1
     - The sampler's bootstrap put vdd + bp, 2.16 V, across lv devices at ss_cold and
       1.32 V.
     - serious
     - boot_ctl follows the boot capacitor's bottom plate, and xn is held at vcmi from
       the rise of ph_z; every sampler device now under 1.5 V.
     - stress bench (sampler_vds, sampler_vgs, sampler_vgd rows).
   * - F2
     - Bright pixels beyond the range never cross and run the tail until ph_t falls.
     - serious
     - A range limit forces the trip once outp passes (vdd + vcmi)/2. Still above
       15 uW, listed.
     - power bench, power_saturated row.
   * - F3
     - The range limit put up to 1.70 V across lv devices at 1.32 V.
     - minor
     - Its latch is two inverters, set while ph_z is low; its footers are single
       devices.
     - stress bench, both latch states, pixels beyond the range.
