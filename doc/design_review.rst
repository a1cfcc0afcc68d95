Design review findings
======================

The plan was reviewed before design work started, and a second review of the plan
added two cases (C1 and C2). This table keeps each finding that held, what was done
about it and the run that covers it. "not yet" names the part of the work that will
bring the check.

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
       nearest code. The search takes five conversions after start.
     - Icarus test of cal_search (every tenth of a step, both signs, every carry);
       offset and calibration benches. Offset at every corner with mismatch: not yet
       (corner and mismatch sweeps).
   * - R2
     - A pixel beyond the range never trips, burns the tail all cycle and reads as
       dark.
     - serious
     - The fall of ph_t forces the trip (edge-armed, so the ph_p to ph_t edge cannot
       glitch it), and the tail is off by the end of ph_t.
     - frame bench: samples at -300 and +300 mV must land past their end of the range
       with the supply back to idle before ph_c; power bench has one such conversion.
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
       to five, the fault aimed at the two-conversion gain bench.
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
     - gain row. Gain over mismatch at every corner: not yet (recorded sweep).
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
