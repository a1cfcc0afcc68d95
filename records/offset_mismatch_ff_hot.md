<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=ff_hot`

Recorded on 2026-12-20 12:56 UTC, from a run on commit 5f43b39.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | 4.1873 | mV | ff_hot sample 9 | -0.45126 | 4.1873 | missed on the schematic |
| input-referred offset before calibration, reported | no limit | 0.59868 | mV | ff_hot sample 1 | -2.7357 | 5.818 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | ff_hot sample 1 | 0.707402 | mV | schematic |
| offset | ff_hot sample 2 | 1.20277 | mV | schematic |
| offset | ff_hot sample 3 | 1.28061 | mV | schematic |
| offset | ff_hot sample 4 | -0.0211425 | mV | schematic |
| offset | ff_hot sample 5 | 1.05857 | mV | schematic |
| offset | ff_hot sample 6 | 2.50279 | mV | schematic |
| offset | ff_hot sample 7 | 1.09355 | mV | schematic |
| offset | ff_hot sample 8 | 2.36429 | mV | schematic |
| offset | ff_hot sample 9 | 4.1873 | mV | schematic |
| offset | ff_hot sample 10 | 1.7521 | mV | schematic |
| offset | ff_hot sample 11 | 2.0895 | mV | schematic |
| offset | ff_hot sample 12 | 2.23111 | mV | schematic |
| offset | ff_hot sample 13 | -0.451263 | mV | schematic |
| offset | ff_hot sample 14 | 0.980372 | mV | schematic |
| offset | ff_hot sample 15 | 1.18748 | mV | schematic |
| offset | ff_hot sample 16 | 2.47614 | mV | schematic |
| offset | ff_hot sample 17 | 2.76768 | mV | schematic |
| offset | ff_hot sample 18 | 1.20233 | mV | schematic |
| offset | ff_hot sample 19 | 1.66884 | mV | schematic |
| offset | ff_hot sample 20 | 2.24714 | mV | schematic |
| offset_untrimmed | ff_hot sample 1 | 0.598678 | mV | schematic |
| offset_untrimmed | ff_hot sample 2 | 5.11903 | mV | schematic |
| offset_untrimmed | ff_hot sample 3 | 1.21985 | mV | schematic |
| offset_untrimmed | ff_hot sample 4 | -0.0721 | mV | schematic |
| offset_untrimmed | ff_hot sample 5 | 1.05026 | mV | schematic |
| offset_untrimmed | ff_hot sample 6 | 2.46861 | mV | schematic |
| offset_untrimmed | ff_hot sample 7 | -2.73574 | mV | schematic |
| offset_untrimmed | ff_hot sample 8 | 0.30772 | mV | schematic |
| offset_untrimmed | ff_hot sample 9 | 0.267293 | mV | schematic |
| offset_untrimmed | ff_hot sample 10 | 4.04264 | mV | schematic |
| offset_untrimmed | ff_hot sample 11 | 5.77817 | mV | schematic |
| offset_untrimmed | ff_hot sample 12 | 2.32307 | mV | schematic |
| offset_untrimmed | ff_hot sample 13 | 3.34438 | mV | schematic |
| offset_untrimmed | ff_hot sample 14 | -1.06736 | mV | schematic |
| offset_untrimmed | ff_hot sample 15 | 1.20491 | mV | schematic |
| offset_untrimmed | ff_hot sample 16 | -1.40485 | mV | schematic |
| offset_untrimmed | ff_hot sample 17 | 2.66538 | mV | schematic |
| offset_untrimmed | ff_hot sample 18 | -0.856177 | mV | schematic |
| offset_untrimmed | ff_hot sample 19 | 5.81799 | mV | schematic |
| offset_untrimmed | ff_hot sample 20 | 0.21424 | mV | schematic |

Every run, as its bench printed it:

| run | hp0 | hn0 | hp7 | hn7 | done_at | done_us | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|
| offset ff_hot_sample_1 | 0.0894227 | 0.087028 | 0.0954329 | 0.0926033 | 6.96015e-06 | 6.96015 | 0.598678 | 0.707402 |
| offset ff_hot_sample_2 | 0.105483 | 0.0850072 | 0.103113 | 0.0983015 | 6.96015e-06 | 6.96015 | 5.11903 | 1.20277 |
| offset ff_hot_sample_3 | 0.0946282 | 0.0897488 | 0.100359 | 0.0952363 | 6.96015e-06 | 6.96015 | 1.21985 | 1.28061 |
| offset ff_hot_sample_4 | 0.0892147 | 0.0895031 | 0.0950016 | 0.0950861 | 6.96015e-06 | 6.96015 | -0.0721 | -0.0211425 |
| offset ff_hot_sample_5 | 0.0733939 | 0.0691929 | 0.0798007 | 0.0755664 | 6.96015e-06 | 6.96015 | 1.05026 | 1.05857 |
| offset ff_hot_sample_6 | 0.0594254 | 0.049551 | 0.0733727 | 0.0633615 | 6.96015e-06 | 6.96015 | 2.46861 | 2.50279 |
| offset ff_hot_sample_7 | 0.0571898 | 0.0681327 | 0.07199 | 0.0676158 | 6.96015e-06 | 6.96015 | -2.73574 | 1.09355 |
| offset ff_hot_sample_8 | 0.0883934 | 0.0871625 | 0.0982923 | 0.0888351 | 6.96015e-06 | 6.96015 | 0.30772 | 2.36429 |
| offset ff_hot_sample_9 | 0.0782068 | 0.0771377 | 0.0919327 | 0.0751835 | 6.96015e-06 | 6.96015 | 0.267293 | 4.1873 |
| offset ff_hot_sample_10 | 0.104165 | 0.0879947 | 0.104612 | 0.0976033 | 6.96015e-06 | 6.96015 | 4.04264 | 1.7521 |
| offset ff_hot_sample_11 | 0.105904 | 0.0827916 | 0.104065 | 0.0957074 | 6.96015e-06 | 6.96015 | 5.77817 | 2.0895 |
| offset ff_hot_sample_12 | 0.0709311 | 0.0616388 | 0.0778313 | 0.0689069 | 6.96015e-06 | 6.96015 | 2.32307 | 2.23111 |
| offset ff_hot_sample_13 | 0.0712955 | 0.057918 | 0.0693071 | 0.0711122 | 6.96015e-06 | 6.96015 | 3.34438 | -0.451263 |
| offset ff_hot_sample_14 | 0.0831827 | 0.0874522 | 0.0932562 | 0.0893347 | 6.96015e-06 | 6.96015 | -1.06736 | 0.980372 |
| offset ff_hot_sample_15 | 0.0879613 | 0.0831417 | 0.0939123 | 0.0891624 | 6.96015e-06 | 6.96015 | 1.20491 | 1.18748 |
| offset ff_hot_sample_16 | 0.0830944 | 0.0887138 | 0.0965898 | 0.0866853 | 6.96015e-06 | 6.96015 | -1.40485 | 2.47614 |
| offset ff_hot_sample_17 | 0.0774243 | 0.0667627 | 0.0828918 | 0.0718211 | 6.96015e-06 | 6.96015 | 2.66538 | 2.76768 |
| offset ff_hot_sample_18 | 0.082155 | 0.0855797 | 0.0923787 | 0.0875694 | 6.96015e-06 | 6.96015 | -0.856177 | 1.20233 |
| offset ff_hot_sample_19 | 0.0794302 | 0.0561582 | 0.0770333 | 0.070358 | 6.96015e-06 | 6.96015 | 5.81799 | 1.66884 |
| offset ff_hot_sample_20 | 0.0660407 | 0.0651837 | 0.0759482 | 0.0669596 | 6.96015e-06 | 6.96015 | 0.21424 | 2.24714 |
