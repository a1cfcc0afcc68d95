<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=ss_cold SAMPLES_offset=10`

Recorded on 2026-12-20 20:11 UTC, from a run on commit fc21577.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | 1.018 | mV | ss_cold sample 9 | -0.74731 | 1.018 | met on the schematic |
| input-referred offset before calibration, reported | no limit | 6.7408 | mV | ss_cold sample 1 | 3.9298 | 11.664 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | ss_cold sample 1 | 0.854076 | mV | schematic |
| offset | ss_cold sample 2 | -0.397008 | mV | schematic |
| offset | ss_cold sample 3 | -0.747314 | mV | schematic |
| offset | ss_cold sample 4 | -0.160422 | mV | schematic |
| offset | ss_cold sample 5 | -0.700934 | mV | schematic |
| offset | ss_cold sample 6 | -0.181108 | mV | schematic |
| offset | ss_cold sample 7 | -0.223737 | mV | schematic |
| offset | ss_cold sample 8 | 0.202842 | mV | schematic |
| offset | ss_cold sample 9 | 1.01799 | mV | schematic |
| offset | ss_cold sample 10 | -0.375303 | mV | schematic |
| offset_untrimmed | ss_cold sample 1 | 6.74075 | mV | schematic |
| offset_untrimmed | ss_cold sample 2 | 11.6638 | mV | schematic |
| offset_untrimmed | ss_cold sample 3 | 7.21254 | mV | schematic |
| offset_untrimmed | ss_cold sample 4 | 6.13952 | mV | schematic |
| offset_untrimmed | ss_cold sample 5 | 7.66643 | mV | schematic |
| offset_untrimmed | ss_cold sample 6 | 9.44865 | mV | schematic |
| offset_untrimmed | ss_cold sample 7 | 3.9298 | mV | schematic |
| offset_untrimmed | ss_cold sample 8 | 6.56544 | mV | schematic |
| offset_untrimmed | ss_cold sample 9 | 6.97571 | mV | schematic |
| offset_untrimmed | ss_cold sample 10 | 10.1056 | mV | schematic |

Every run, as its bench printed it:

| run | hp7 | hn7 | sar0 | sar7 | sar8 | done_at | done_us | sar_gain | held_offset_mv | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset ss_cold_sample_1 | -0.0194803 | -0.0271487 | 0.0230858 | 0.00292505 | 0.345407 | 6.96019e-06 | 6.96019 | 3.42482 | 1.91709 | 6.74075 | 0.854076 |
| offset ss_cold_sample_2 | -0.0168419 | -0.0194843 | 0.039919 | -0.00135875 | 0.340888 | 6.96019e-06 | 6.96019 | 3.42247 | 0.660585 | 11.6638 | -0.397008 |
| offset ss_cold_sample_3 | -0.0182693 | -0.0195744 | 0.0247054 | -0.0025598 | 0.339973 | 6.96018e-06 | 6.96018 | 3.42533 | 0.326262 | 7.21254 | -0.747314 |
| offset ss_cold_sample_4 | -0.0223704 | -0.0258969 | 0.0210112 | -0.00054901 | 0.341679 | 6.96018e-06 | 6.96018 | 3.42228 | 0.881645 | 6.13952 | -0.160422 |
| offset ss_cold_sample_5 | -0.0408155 | -0.0421551 | 0.0263826 | -0.00241214 | 0.34172 | 6.96018e-06 | 6.96018 | 3.44132 | 0.334915 | 7.66643 | -0.700934 |
| offset ss_cold_sample_6 | -0.0561217 | -0.0594843 | 0.0325408 | -0.00062373 | 0.343772 | 6.96019e-06 | 6.96019 | 3.44396 | 0.840647 | 9.44865 | -0.181108 |
| offset ss_cold_sample_7 | -0.0495193 | -0.0528041 | 0.0135074 | -0.000769022 | 0.342948 | 6.96018e-06 | 6.96019 | 3.43717 | 0.821192 | 3.9298 | -0.223737 |
| offset ss_cold_sample_8 | -0.0243376 | -0.0293415 | 0.0225173 | 0.000695681 | 0.343663 | 6.96019e-06 | 6.96019 | 3.42968 | 1.25096 | 6.56544 | 0.202842 |
| offset ss_cold_sample_9 | -0.0311218 | -0.039274 | 0.0239504 | 0.00349517 | 0.346835 | 6.96018e-06 | 6.96018 | 3.4334 | 2.03805 | 6.97571 | 1.01799 |
| offset ss_cold_sample_10 | -0.0160349 | -0.018765 | 0.0345837 | -0.00128438 | 0.340941 | 6.96018e-06 | 6.96018 | 3.42225 | 0.682525 | 10.1056 | -0.375303 |
