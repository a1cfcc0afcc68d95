<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-frame SWEEP_CORNERS=tt`

Recorded on 2026-12-20 12:17 UTC, from a run on commit 9ca33d7.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole stage with its logic: worst output error of a calibrated pixel record, typical corner | at most 17 | 3.329 | mV | tt | 3.329 | 3.329 | met on the schematic |
| whole stage with its logic: worst output error of a calibrated pixel record | at most 17 | 3.329 | mV | tt | 3.329 | 3.329 | met on the schematic |
| output common mode at the crossing, from vdd/2: the SAR's input range | at most 120 | 43.191 | mV | tt | 43.191 | 43.191 | met on the schematic |
| output switch opened before ph_z, worst sample of the frame, forced trips included | at least 2 | 30.27 | ns | tt | 30.27 | 30.27 | met on the schematic |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_tt | tt | 3.329 | mV | schematic |
| function | tt | 3.329 | mV | schematic |
| handoff | tt | 43.1911 | mV | schematic |
| hold_margin | tt | 30.27 | ns | schematic |

Every run, as its bench printed it:

| run | error_mv | cm_error_mv | trip_ns | switch_margin_ns | sar_ratio | sar_pedestal_mv | idle_ua | beyond_ok | held_ok |
|---|---|---|---|---|---|---|---|---|---|
| frame tt | 3.329 | 43.1911 | 754.046 | 30.27 | 0.845862 | -4.76584 | 0.949971 | 1 | 1 |
| frame tt_sample_1 | 3.312 | 59.9425 | 758.804 | 21.15 | 0.846008 | -4.73549 | 0.95548 | 1 | 1 |
| frame tt_sample_2 | 3.618 | 67.6594 | 754.406 | 26.75 | 0.845987 | -4.68998 | 0.968682 | 1 | 1 |
| frame tt_sample_3 | 1.381 | 64.3429 | 751.679 | 31.02 | 0.846085 | -4.74591 | 0.967227 | 1 | 1 |
| frame tt_sample_4 | 0.387 | 59.1803 | 756.951 | 24.35 | 0.845915 | -4.71769 | 0.950966 | 1 | 1 |
| frame tt_sample_5 | 3.638 | 34.4733 | 748.42 | 38.67 | 0.845828 | -4.76984 | 0.946723 | 1 | 1 |
| frame tt_sample_6 | 3.614 | 33.6798 | 747.451 | 41.12 | 0.845673 | -4.76608 | 0.934091 | 1 | 1 |
| frame tt_sample_7 | 2.954 | 33.6856 | 760.234 | 21.92 | 0.845706 | -4.82402 | 0.922987 | 1 | 1 |
| frame tt_sample_8 | 6.951 | 56.6694 | 760.044 | 18.87 | 0.846069 | -4.72025 | 0.944249 | 1 | 1 |
| frame tt_sample_9 | 11.7 | 42.5016 | 754.695 | 28.38 | 0.845844 | -4.74232 | 0.941583 | 1 | 1 |
| frame tt_sample_10 | 2.31826 | 68.9961 | 752.423 | 29.68 | 0.84617 | -4.66988 | 0.974962 | 1 | 1 |
