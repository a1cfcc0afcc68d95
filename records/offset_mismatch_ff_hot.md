<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=ff_hot SAMPLES_offset=10`

Recorded on 2026-12-21 14:51 UTC, from a run on commit 5c27727 with uncommitted changes.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | 1.6521 | mV | ff_hot sample 9 | -0.61804 | 1.6521 | met on the schematic |
| input-referred offset before calibration, reported | no limit | -3.4107 | mV | ff_hot sample 1 | -4.6388 | 3.8781 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | ff_hot sample 1 | -0.417231 | mV | schematic |
| offset | ff_hot sample 2 | 0.0703337 | mV | schematic |
| offset | ff_hot sample 3 | 0.464331 | mV | schematic |
| offset | ff_hot sample 4 | -0.618035 | mV | schematic |
| offset | ff_hot sample 5 | 1.03854 | mV | schematic |
| offset | ff_hot sample 6 | 0.477023 | mV | schematic |
| offset | ff_hot sample 7 | 0.152369 | mV | schematic |
| offset | ff_hot sample 8 | -0.0481651 | mV | schematic |
| offset | ff_hot sample 9 | 1.65212 | mV | schematic |
| offset | ff_hot sample 10 | 0.464785 | mV | schematic |
| offset_untrimmed | ff_hot sample 1 | -3.41068 | mV | schematic |
| offset_untrimmed | ff_hot sample 2 | -1.6395 | mV | schematic |
| offset_untrimmed | ff_hot sample 3 | 0.369847 | mV | schematic |
| offset_untrimmed | ff_hot sample 4 | -0.534808 | mV | schematic |
| offset_untrimmed | ff_hot sample 5 | -2.03543 | mV | schematic |
| offset_untrimmed | ff_hot sample 6 | 3.87808 | mV | schematic |
| offset_untrimmed | ff_hot sample 7 | -4.63882 | mV | schematic |
| offset_untrimmed | ff_hot sample 8 | -0.0196779 | mV | schematic |
| offset_untrimmed | ff_hot sample 9 | -0.249541 | mV | schematic |
| offset_untrimmed | ff_hot sample 10 | 2.0562 | mV | schematic |

Every run, as its bench printed it:

| run | hp7 | hn7 | sar0 | sar7 | sar8 | done_at | done_us | sar_gain | held_offset_mv | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset ff_hot_sample_1 | 0.0459753 | 0.044153 | -0.0129527 | -0.00158451 | 0.378185 | 7.96015e-06 | 7.96015 | 3.79769 | 0.45556 | -3.41068 | -0.417231 |
| offset ff_hot_sample_2 | 0.0582774 | 0.0545721 | -0.00622104 | 0.000266879 | 0.379714 | 7.96015e-06 | 7.96015 | 3.79447 | 0.926323 | -1.6395 | 0.0703337 |
| offset ff_hot_sample_3 | 0.0362493 | 0.0309599 | 0.00140774 | 0.00176737 | 0.382394 | 7.96015e-06 | 7.96015 | 3.80626 | 1.32235 | 0.369847 | 0.464331 |
| offset ff_hot_sample_4 | 0.0514044 | 0.0504063 | -0.00202923 | -0.00234502 | 0.377086 | 7.96015e-06 | 7.96015 | 3.79431 | 0.249515 | -0.534808 | -0.618035 |
| offset ff_hot_sample_5 | 0.0433281 | 0.0357344 | -0.00774464 | 0.00395156 | 0.384443 | 7.96015e-06 | 7.96015 | 3.80491 | 1.89843 | -2.03543 | 1.03854 |
| offset ff_hot_sample_6 | 0.0297922 | 0.0244193 | 0.0147564 | 0.00181511 | 0.382323 | 7.96015e-06 | 7.96015 | 3.80508 | 1.34325 | 3.87808 | 0.477023 |
| offset ff_hot_sample_7 | 0.0294666 | 0.0254184 | -0.0176221 | 0.000578826 | 0.380464 | 7.96015e-06 | 7.96015 | 3.79885 | 1.01205 | -4.63882 | 0.152369 |
| offset ff_hot_sample_8 | 0.0501354 | 0.0468118 | -7.4798e-05 | -0.000183081 | 0.379928 | 7.96015e-06 | 7.96015 | 3.80111 | 0.830888 | -0.0196779 | -0.0481651 |
| offset ff_hot_sample_9 | 0.0598514 | 0.0497896 | -0.00094759 | 0.00627362 | 0.386006 | 7.96015e-06 | 7.96015 | 3.79732 | 2.51544 | -0.249541 | 1.65212 |
| offset ff_hot_sample_10 | 0.055646 | 0.050312 | 0.00780864 | 0.00176507 | 0.381526 | 7.96015e-06 | 7.96015 | 3.79761 | 1.33349 | 2.0562 | 0.464785 |
