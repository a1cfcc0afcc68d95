<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-frame SWEEP_CORNERS=ff_hot SAMPLES_frame=10`

Recorded on 2026-12-21 14:09 UTC, from a run on commit 5c27727 with uncommitted changes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole stage with its logic: worst output error of a calibrated pixel record, typical corner | at most 17 | 2.9582 | mV | ff_hot | 2.9582 | 2.9582 | met on the schematic |
| whole stage with its logic: worst output error of a calibrated pixel record | at most 17 | 2.9582 | mV | ff_hot | 2.9582 | 2.9582 | met on the schematic |
| output common mode at the crossing, from vdd/2: the SAR's input range | at most 120 | 46.197 | mV | ff_hot | 46.197 | 46.197 | met on the schematic |
| output switch opened before ph_z, worst sample of the frame, forced trips included | at least 2 | 18.29 | ns | ff_hot | 18.29 | 18.29 | met on the schematic |
| share of the held result that the SAR plates keep at the end of their hold | at least 0.9 | 0.94558 | V/V | ff_hot | 0.94558 | 0.94558 | met on the schematic |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_tt | ff_hot | 2.95821 | mV | schematic |
| function | ff_hot | 2.95821 | mV | schematic |
| handoff | ff_hot | 46.1973 | mV | schematic |
| hold_margin | ff_hot | 18.29 | ns | schematic |
| sar_share | ff_hot | 0.945576 | V/V | schematic |

Every run, as its bench printed it:

| run | error_mv | held_error_mv | kept_off_mv | cm_error_mv | trip_ns | switch_margin_ns | sar_ratio | sar_pedestal_mv | idle_ua | beyond_ok | held_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| frame ff_hot | 2.95821 | 4.92 | 2.44635 | 46.1973 | 774.81 | 18.29 | 0.945576 | -3.18704 | 4.2971 | 1 | 1 |
| frame ff_hot_sample_1 | 3.5735 | 3.699 | 2.5174 | 48.6879 | 770.45 | 24.16 | 0.945568 | -3.21965 | 4.38635 | 1 | 1 |
| frame ff_hot_sample_2 | 1.80103 | 5.065 | 2.51967 | 59.9597 | 787.95 | 12.37 | 0.945658 | -3.13669 | 4.16209 | 1 | 1 |
| frame ff_hot_sample_3 | 5.02325 | 8.33 | 2.33982 | 46.1655 | 773.9 | 19.28 | 0.945531 | -3.1624 | 4.31431 | 1 | 1 |
| frame ff_hot_sample_4 | 3.90804 | 2.409 | 2.12062 | 53.1511 | 775.61 | 17.19 | 0.945591 | -3.19927 | 4.30133 | 1 | 1 |
| frame ff_hot_sample_5 | 7.13237 | 10.414 | 2.20828 | 46.0377 | 774.71 | 17.88 | 0.94558 | -3.14504 | 4.32523 | 1 | 1 |
| frame ff_hot_sample_6 | 4.89308 | 8.235 | 2.33189 | 45.8602 | 770.54 | 23.87 | 0.945539 | -3.195 | 4.37162 | 1 | 1 |
| frame ff_hot_sample_7 | 2.79179 | 6.125 | 1.58933 | 42.5115 | 770.1 | 24.07 | 0.945517 | -3.18395 | 4.36451 | 1 | 1 |
| frame ff_hot_sample_8 | 2.38776 | 5.578 | 2.76239 | 51.3774 | 769.76 | 25.24 | 0.945674 | -3.24192 | 4.37023 | 1 | 1 |
| frame ff_hot_sample_9 | 8.53371 | 11.801 | 1.53298 | 56.4913 | 772.82 | 20.47 | 0.945648 | -3.14014 | 4.34398 | 1 | 1 |
| frame ff_hot_sample_10 | 3.77621 | 7.087 | 2.16017 | 55.362 | 776.74 | 15.45 | 0.945702 | -3.18037 | 4.29788 | 1 | 1 |
