<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=tt SAMPLES_offset=10`

Recorded on 2026-12-20 20:03 UTC, from a run on commit fc21577.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | 0.77252 | mV | tt sample 9 | -0.76558 | 0.77252 | met on the schematic |
| input-referred offset before calibration, reported | no limit | 2.0074 | mV | tt sample 1 | -1.0065 | 6.741 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | tt sample 1 | -0.49352 | mV | schematic |
| offset | tt sample 2 | -0.322126 | mV | schematic |
| offset | tt sample 3 | -0.13865 | mV | schematic |
| offset | tt sample 4 | -0.0589848 | mV | schematic |
| offset | tt sample 5 | 0.107697 | mV | schematic |
| offset | tt sample 6 | 0.0826698 | mV | schematic |
| offset | tt sample 7 | -0.765576 | mV | schematic |
| offset | tt sample 8 | 0.606575 | mV | schematic |
| offset | tt sample 9 | 0.772517 | mV | schematic |
| offset | tt sample 10 | -0.255232 | mV | schematic |
| offset_untrimmed | tt sample 1 | 2.00737 | mV | schematic |
| offset_untrimmed | tt sample 2 | 6.74096 | mV | schematic |
| offset_untrimmed | tt sample 3 | 2.64947 | mV | schematic |
| offset_untrimmed | tt sample 4 | 1.46589 | mV | schematic |
| offset_untrimmed | tt sample 5 | 2.76998 | mV | schematic |
| offset_untrimmed | tt sample 6 | 4.35407 | mV | schematic |
| offset_untrimmed | tt sample 7 | -1.00653 | mV | schematic |
| offset_untrimmed | tt sample 8 | 1.7529 | mV | schematic |
| offset_untrimmed | tt sample 9 | 1.94154 | mV | schematic |
| offset_untrimmed | tt sample 10 | 5.39674 | mV | schematic |

Every run, as its bench printed it:

| run | hp7 | hn7 | sar0 | sar7 | sar8 | done_at | done_us | sar_gain | held_offset_mv | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset tt_sample_1 | 0.0290714 | 0.0250575 | 0.00680334 | -0.00167263 | 0.337246 | 6.96016e-06 | 6.96016 | 3.38918 | 1.00347 | 2.00737 | -0.49352 |
| offset tt_sample_2 | 0.0356497 | 0.0309671 | 0.0228328 | -0.0010911 | 0.337627 | 6.96016e-06 | 6.96016 | 3.38718 | 1.17064 | 6.74096 | -0.322126 |
| offset tt_sample_3 | 0.0334271 | 0.0279716 | 0.0089836 | -0.000470122 | 0.338601 | 6.96016e-06 | 6.96016 | 3.39071 | 1.36387 | 2.64947 | -0.13865 |
| offset tt_sample_4 | 0.0302488 | 0.0245124 | 0.00496294 | -0.0001997 | 0.338362 | 6.96016e-06 | 6.96016 | 3.38562 | 1.43409 | 1.46589 | -0.0589848 |
| offset tt_sample_5 | 0.0128555 | 0.00650135 | 0.00942222 | 0.000366338 | 0.340521 | 6.96016e-06 | 6.96016 | 3.40155 | 1.58853 | 2.76998 | 0.107697 |
| offset tt_sample_6 | 0.000627372 | -0.00557445 | 0.0148016 | 0.000281034 | 0.340229 | 6.96016e-06 | 6.96016 | 3.39948 | 1.55045 | 4.35407 | 0.0826698 |
| offset tt_sample_7 | 0.00242264 | -0.000442851 | -0.00341775 | -0.00259956 | 0.336957 | 6.96016e-06 | 6.96016 | 3.39557 | 0.716372 | -1.00653 | -0.765576 |
| offset tt_sample_8 | 0.0297385 | 0.0213652 | 0.00594497 | 0.0020572 | 0.341208 | 6.96016e-06 | 6.96016 | 3.39151 | 2.09332 | 1.7529 | 0.606575 |
| offset tt_sample_9 | 0.0196702 | 0.010641 | 0.00659118 | 0.00262256 | 0.342105 | 6.96016e-06 | 6.96016 | 3.39483 | 2.25729 | 1.94154 | 0.772517 |
| offset tt_sample_10 | 0.0366181 | 0.0316918 | 0.0182783 | -0.000864448 | 0.337827 | 6.96016e-06 | 6.96016 | 3.38692 | 1.23157 | 5.39674 | -0.255232 |
