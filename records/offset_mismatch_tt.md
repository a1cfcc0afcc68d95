<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=tt SAMPLES_offset=20`

Recorded on 2026-12-22 20:21 UTC, from a run on commit ee89d17.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | -1.3487 | mV | tt sample 5 | -1.3487 | 0.98172 | met on the schematic |
| input-referred offset before calibration, reported | no limit | 4.9906 | mV | tt sample 1 | -0.40885 | 6.5925 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | tt sample 1 | 0.146964 | mV | schematic |
| offset | tt sample 2 | -0.140685 | mV | schematic |
| offset | tt sample 3 | -0.674917 | mV | schematic |
| offset | tt sample 4 | 0.464544 | mV | schematic |
| offset | tt sample 5 | -1.3487 | mV | schematic |
| offset | tt sample 6 | -0.505081 | mV | schematic |
| offset | tt sample 7 | -0.170451 | mV | schematic |
| offset | tt sample 8 | -0.371244 | mV | schematic |
| offset | tt sample 9 | 0.981718 | mV | schematic |
| offset | tt sample 10 | -0.252008 | mV | schematic |
| offset | tt sample 11 | 0.286127 | mV | schematic |
| offset | tt sample 12 | -0.016966 | mV | schematic |
| offset | tt sample 13 | 0.0775676 | mV | schematic |
| offset | tt sample 14 | 0.00611125 | mV | schematic |
| offset | tt sample 15 | -0.579823 | mV | schematic |
| offset | tt sample 16 | 0.467421 | mV | schematic |
| offset | tt sample 17 | -0.449213 | mV | schematic |
| offset | tt sample 18 | 0.510314 | mV | schematic |
| offset | tt sample 19 | -0.595087 | mV | schematic |
| offset | tt sample 20 | -0.0883187 | mV | schematic |
| offset_untrimmed | tt sample 1 | 4.99065 | mV | schematic |
| offset_untrimmed | tt sample 2 | 2.45816 | mV | schematic |
| offset_untrimmed | tt sample 3 | 2.08179 | mV | schematic |
| offset_untrimmed | tt sample 4 | 1.73626 | mV | schematic |
| offset_untrimmed | tt sample 5 | 1.53714 | mV | schematic |
| offset_untrimmed | tt sample 6 | 6.11159 | mV | schematic |
| offset_untrimmed | tt sample 7 | 1.28876 | mV | schematic |
| offset_untrimmed | tt sample 8 | 3.61867 | mV | schematic |
| offset_untrimmed | tt sample 9 | 2.22467 | mV | schematic |
| offset_untrimmed | tt sample 10 | 5.91379 | mV | schematic |
| offset_untrimmed | tt sample 11 | 5.38578 | mV | schematic |
| offset_untrimmed | tt sample 12 | 2.7723 | mV | schematic |
| offset_untrimmed | tt sample 13 | 1.44365 | mV | schematic |
| offset_untrimmed | tt sample 14 | 3.99703 | mV | schematic |
| offset_untrimmed | tt sample 15 | 2.30518 | mV | schematic |
| offset_untrimmed | tt sample 16 | 1.57635 | mV | schematic |
| offset_untrimmed | tt sample 17 | -0.408845 | mV | schematic |
| offset_untrimmed | tt sample 18 | 5.32713 | mV | schematic |
| offset_untrimmed | tt sample 19 | 3.35282 | mV | schematic |
| offset_untrimmed | tt sample 20 | 6.59245 | mV | schematic |

Every run, as its bench printed it:

| run | hp7 | hn7 | sar0 | sar7 | sar8 | done_at | done_us | sar_gain | held_offset_mv | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset tt_sample_1 | -0.0154675 | -0.0185859 | 0.0190691 | 0.000561545 | 0.382658 | 7.96016e-06 | 7.96016 | 3.82096 | 0.779595 | 4.99065 | 0.146964 |
| offset tt_sample_2 | -0.0217259 | -0.0236924 | 0.00939084 | -0.000537454 | 0.381489 | 7.96016e-06 | 7.96016 | 3.82027 | 0.491615 | 2.45816 | -0.140685 |
| offset tt_sample_3 | 0.000932338 | 0.00109641 | 0.00794127 | -0.00257456 | 0.378889 | 7.96016e-06 | 7.96016 | 3.81464 | -0.0410183 | 2.08179 | -0.674917 |
| offset tt_sample_4 | -0.00326332 | -0.00765232 | 0.00661517 | 0.00176992 | 0.382771 | 7.96016e-06 | 7.96016 | 3.81001 | 1.09725 | 1.73626 | 0.464544 |
| offset tt_sample_5 | -0.0068597 | -0.00398884 | 0.00587054 | -0.00515087 | 0.376762 | 7.96016e-06 | 7.96016 | 3.81913 | -0.717715 | 1.53714 | -1.3487 |
| offset tt_sample_6 | -0.0176238 | -0.0181518 | 0.0233342 | -0.00192841 | 0.379874 | 7.96016e-06 | 7.96016 | 3.81803 | 0.132008 | 6.11159 | -0.505081 |
| offset tt_sample_7 | -0.0114001 | -0.0132348 | 0.00491312 | -0.000649805 | 0.380578 | 7.96016e-06 | 7.96016 | 3.81228 | 0.45868 | 1.28876 | -0.170451 |
| offset tt_sample_8 | -0.0126632 | -0.013682 | 0.0138209 | -0.0014179 | 0.380514 | 7.96016e-06 | 7.96016 | 3.81932 | 0.254705 | 3.61867 | -0.371244 |
| offset tt_sample_9 | 0.0012356 | -0.00524463 | 0.00848331 | 0.00374357 | 0.385073 | 7.96016e-06 | 7.96016 | 3.81329 | 1.62006 | 2.22467 | 0.981718 |
| offset tt_sample_10 | -0.0129408 | -0.0144584 | 0.0225832 | -0.000962351 | 0.38091 | 7.96016e-06 | 7.96016 | 3.81873 | 0.37942 | 5.91379 | -0.252008 |
| offset tt_sample_11 | -0.00606104 | -0.0097106 | 0.0205375 | 0.00109108 | 0.382418 | 7.96016e-06 | 7.96016 | 3.81327 | 0.912389 | 5.38578 | 0.286127 |
| offset tt_sample_12 | -0.0129854 | -0.015448 | 0.0105749 | -6.47165e-05 | 0.381383 | 7.96016e-06 | 7.96016 | 3.81448 | 0.615658 | 2.7723 | -0.016966 |
| offset tt_sample_13 | -0.0132325 | -0.0160801 | 0.00551398 | 0.000296268 | 0.382244 | 7.96016e-06 | 7.96016 | 3.81948 | 0.711895 | 1.44365 | 0.0775676 |
| offset tt_sample_14 | -0.00848555 | -0.0110354 | 0.0152545 | 2.33233e-05 | 0.381669 | 7.96016e-06 | 7.96016 | 3.81646 | 0.637456 | 3.99703 | 0.00611125 |
| offset tt_sample_15 | -0.00883862 | -0.0090321 | 0.00879823 | -0.00221302 | 0.379459 | 7.96016e-06 | 7.96016 | 3.81672 | 0.0483717 | 2.30518 | -0.579823 |
| offset tt_sample_16 | -0.0038591 | -0.00823977 | 0.00601007 | 0.00178211 | 0.383048 | 7.96016e-06 | 7.96016 | 3.81266 | 1.09517 | 1.57635 | 0.467421 |
| offset tt_sample_17 | -0.0197462 | -0.0204731 | -0.00156223 | -0.00171648 | 0.380391 | 7.96016e-06 | 7.96016 | 3.82108 | 0.181733 | -0.408845 | -0.449213 |
| offset tt_sample_18 | -0.0216608 | -0.0262357 | 0.0203873 | 0.00195301 | 0.38466 | 7.96016e-06 | 7.96016 | 3.82707 | 1.14372 | 5.32713 | 0.510314 |
| offset tt_sample_19 | -0.00798945 | -0.00814021 | 0.0127876 | -0.00226966 | 0.37913 | 7.96016e-06 | 7.96016 | 3.814 | 0.0376907 | 3.35282 | -0.595087 |
| offset tt_sample_20 | -0.0195546 | -0.0217476 | 0.0251808 | -0.000337346 | 0.381627 | 7.96016e-06 | 7.96016 | 3.81964 | 0.548245 | 6.59245 | -0.0883187 |
