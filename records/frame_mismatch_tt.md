<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-frame SWEEP_CORNERS=tt SAMPLES_frame=10`

Recorded on 2026-12-22 20:22 UTC, from a run on commit ee89d17.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole stage with its logic: worst output error of a calibrated pixel record, typical corner | at most 17 | 4.8552 | mV | tt | 4.8552 | 4.8552 | met on the schematic |
| whole stage with its logic: worst output error of a calibrated pixel record | at most 17 | 4.8552 | mV | tt | 4.8552 | 4.8552 | met on the schematic |
| output common mode at the crossing, from vdd/2: the SAR's input range | at most 120 | 35.472 | mV | tt | 35.472 | 35.472 | met on the schematic |
| output switch opened before ph_z, worst sample of the frame, forced trips included | at least 2 | 11.9 | ns | tt | 11.9 | 11.9 | met on the schematic |
| share of the held result that the SAR plates keep at the end of their hold | at least 0.9 | 0.94981 | V/V | tt | 0.94981 | 0.94981 | met on the schematic |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_tt | tt | 4.85516 | mV | schematic |
| function | tt | 4.85516 | mV | schematic |
| handoff | tt | 35.4722 | mV | schematic |
| hold_margin | tt | 11.9 | ns | schematic |
| sar_share | tt | 0.949805 | V/V | schematic |

Every run, as its bench printed it:

| run | error_mv | held_error_mv | kept_off_mv | cm_error_mv | trip_ns | switch_margin_ns | sar_ratio | sar_pedestal_mv | idle_ua | beyond_ok | held_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| frame tt | 4.85516 | 7.258 | 2.46185 | 35.4722 | 783.77 | 11.9 | 0.949805 | -2.32274 | 3.83995 | 1 | 1 |
| frame tt_sample_1 | 3.44659 | 5.858 | 2.39914 | 32.539 | 781.62 | 11.87 | 0.949731 | -2.32681 | 3.86517 | 1 | 1 |
| frame tt_sample_2 | 3.18721 | 4.676 | 2.31917 | 29.6709 | 781.33 | 11.91 | 0.949688 | -2.34088 | 3.85132 | 1 | 1 |
| frame tt_sample_3 | 4.46643 | 2.069 | 2.60429 | 44.6917 | 781.61 | 11.91 | 0.949877 | -2.3244 | 3.85201 | 1 | 1 |
| frame tt_sample_4 | 3.23999 | 5.628 | 2.49049 | 33.9179 | 792.92 | 11.91 | 0.949787 | -2.31162 | 3.71929 | 1 | 1 |
| frame tt_sample_5 | 7.74619 | 5.327 | 2.57615 | 39.1758 | 783.45 | 11.92 | 0.949845 | -2.33987 | 3.8405 | 1 | 1 |
| frame tt_sample_6 | 4.29408 | 2.874 | 2.48009 | 28.7162 | 773.5 | 11.92 | 0.949757 | -2.35744 | 3.95706 | 1 | 1 |
| frame tt_sample_7 | 2.18024 | 3.396 | 2.52888 | 35.4392 | 789.14 | 11.88 | 0.949792 | -2.31726 | 3.77322 | 1 | 1 |
| frame tt_sample_8 | 3.89863 | 3.5 | 2.44502 | 31.4837 | 786.3 | 11.85 | 0.949826 | -2.31277 | 3.80824 | 1 | 1 |
| frame tt_sample_9 | 5.70266 | 8.091 | 2.37452 | 40.3236 | 789.74 | 11.94 | 0.949866 | -2.31633 | 3.78168 | 1 | 1 |
| frame tt_sample_10 | 3.36368 | 3.92 | 2.51825 | 28.5038 | 783.25 | 11.91 | 0.94982 | -2.33153 | 3.82764 | 1 | 1 |
