<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-frame SWEEP_CORNERS=ff_hot`

Recorded on 2026-12-20 13:08 UTC, from a run on commit 000f4c4.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole stage with its logic: worst output error of a calibrated pixel record, typical corner | at most 17 | 10.313 | mV | ff_hot | 10.313 | 10.313 | met on the schematic |
| whole stage with its logic: worst output error of a calibrated pixel record | at most 17 | 10.313 | mV | ff_hot | 10.313 | 10.313 | met on the schematic |
| output common mode at the crossing, from vdd/2: the SAR's input range | at most 120 | 76.92 | mV | ff_hot | 76.92 | 76.92 | met on the schematic |
| output switch opened before ph_z, worst sample of the frame, forced trips included | at least 2 | 63.05 | ns | ff_hot | 63.05 | 63.05 | met on the schematic |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_tt | ff_hot | 10.313 | mV | schematic |
| function | ff_hot | 10.313 | mV | schematic |
| handoff | ff_hot | 76.9203 | mV | schematic |
| hold_margin | ff_hot | 63.05 | ns | schematic |

Every run, as its bench printed it:

| run | error_mv | cm_error_mv | trip_ns | switch_margin_ns | sar_ratio | sar_pedestal_mv | idle_ua | beyond_ok | held_ok |
|---|---|---|---|---|---|---|---|---|---|
| frame ff_hot | 10.313 | 76.9203 | 743.646 | 63.05 | 0.833273 | -6.67705 | 1.41778 | 1 | 1 |
| frame ff_hot_sample_1 | 2.656 | 89.3869 | 746.123 | 59 | 0.833363 | -6.78206 | 1.42766 | 1 | 1 |
| frame ff_hot_sample_2 | 4.40913 | 97.4134 | 743.289 | 62.61 | 0.833332 | -6.71324 | 1.43932 | 1 | 1 |
| frame ff_hot_sample_3 | 5.17 | 93.8374 | 741.422 | 65.38 | 0.833382 | -6.61679 | 1.43357 | 1 | 1 |
| frame ff_hot_sample_4 | 0.63 | 90.5528 | 745.36 | 60.22 | 0.833188 | -6.63215 | 1.42403 | 1 | 1 |
| frame ff_hot_sample_5 | 5.756 | 69.583 | 738.379 | 70.63 | 0.833254 | -6.6817 | 1.42707 | 1 | 1 |
| frame ff_hot_sample_6 | 11.151 | 64.6427 | 738.914 | 70.23 | 0.833157 | -6.63113 | 1.40792 | 1 | 1 |
| frame ff_hot_sample_7 | 5.021 | 63.4003 | 748.056 | 57.1 | 0.833203 | -6.81665 | 1.39709 | 1 | 1 |
| frame ff_hot_sample_8 | 9.629 | 88.6072 | 748.01 | 56.44 | 0.833445 | -6.71562 | 1.42236 | 1 | 1 |
| frame ff_hot_sample_9 | 17.24 | 76.7164 | 744.039 | 62.33 | 0.833246 | -6.68233 | 1.41312 | 1 | 1 |
| frame ff_hot_sample_10 | 6.58018 | 97.7721 | 742.602 | 63.31 | 0.833564 | -6.71338 | 1.45798 | 1 | 1 |
