<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-frame SWEEP_CORNERS=ss_cold SAMPLES_frame=10`

Recorded on 2026-12-22 22:07 UTC, from a run on commit bfd610a.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole stage with its logic: worst output error of a calibrated pixel record, typical corner | at most 17 | 2.7214 | mV | ss_cold | 2.7214 | 2.7214 | met on the schematic |
| whole stage with its logic: worst output error of a calibrated pixel record | at most 17 | 2.7214 | mV | ss_cold | 2.7214 | 2.7214 | met on the schematic |
| output common mode at the crossing, from vdd/2: the SAR's input range | at most 120 | 65.194 | mV | ss_cold | 65.194 | 65.194 | met on the schematic |
| output switch opened before ph_z, worst sample of the frame, forced trips included | at least 2 | 10.68 | ns | ss_cold | 10.68 | 10.68 | met on the schematic |
| share of the held result that the SAR plates keep at the end of their hold | at least 0.9 | 0.95313 | V/V | ss_cold | 0.95313 | 0.95313 | met on the schematic |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_tt | ss_cold | 2.72143 | mV | schematic |
| function | ss_cold | 2.72143 | mV | schematic |
| handoff | ss_cold | 65.1941 | mV | schematic |
| hold_margin | ss_cold | 10.68 | ns | schematic |
| sar_share | ss_cold | 0.953132 | V/V | schematic |

Every run, as its bench printed it:

| run | error_mv | held_error_mv | kept_off_mv | cm_error_mv | trip_ns | switch_margin_ns | sar_ratio | sar_pedestal_mv | idle_ua | beyond_ok | held_ok |
|---|---|---|---|---|---|---|---|---|---|---|---|
| frame ss_cold | 2.72143 | 4.198 | 2.11008 | 65.1941 | 789.33 | 10.68 | 0.953132 | -1.62522 | 3.76147 | 1 | 1 |
| frame ss_cold_sample_1 | 7.67198 | 5.986 | 2.05846 | 74.4842 | 786.61 | 10.67 | 0.953046 | -1.63963 | 3.78877 | 1 | 1 |
| frame ss_cold_sample_2 | 3.80573 | 5.5 | 2.04073 | 82.5701 | 787.35 | 10.65 | 0.95301 | -1.64383 | 3.76913 | 1 | 1 |
| frame ss_cold_sample_3 | 3.53387 | 2.004 | 2.21642 | 60.3791 | 787.76 | 10.7 | 0.953235 | -1.62111 | 3.77253 | 1 | 1 |
| frame ss_cold_sample_4 | 3.30801 | 4.953 | 2.16194 | 61.3203 | 800.95 | 10.7 | 0.953132 | -1.61182 | 3.64186 | 1 | 1 |
| frame ss_cold_sample_5 | 9.08862 | 7.417 | 2.14688 | 61.6466 | 788.69 | 10.67 | 0.953174 | -1.63413 | 3.76622 | 1 | 1 |
| frame ss_cold_sample_6 | 5.26204 | 3.555 | 2.0731 | 75.4109 | 777.89 | 10.7 | 0.953084 | -1.66016 | 3.89191 | 1 | 1 |
| frame ss_cold_sample_7 | 7.06136 | 5.393 | 2.10091 | 67.8479 | 794.65 | 10.65 | 0.953111 | -1.62506 | 3.69138 | 1 | 1 |
| frame ss_cold_sample_8 | 4.7109 | 6.37 | 2.08371 | 68.9752 | 792.83 | 10.6 | 0.953152 | -1.61638 | 3.73142 | 1 | 1 |
| frame ss_cold_sample_9 | 3.34145 | 2.1 | 2.18903 | 60.3374 | 795.84 | 10.69 | 0.953202 | -1.61109 | 3.69468 | 1 | 1 |
| frame ss_cold_sample_10 | 999 | 5.474 | 2.07968 | 68.9398 | 788.87 | 10.67 | 0.953133 | -1.63662 | 3.75505 | 0 | 1 |
