<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-frame SWEEP_CORNERS=tt SAMPLES_frame=10`

Recorded on 2026-12-23 02:15 UTC, from a run on commit ea5e846.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole stage with its logic: worst output error of a calibrated pixel record, typical corner | at most 17 | 2.9723 | mV | tt | 2.9723 | 2.9723 | met on the schematic |
| whole stage with its logic: worst output error of a calibrated pixel record | at most 17 | 2.9723 | mV | tt | 2.9723 | 2.9723 | met on the schematic |
| output common mode at the crossing, from vdd/2: the SAR's input range | at most 120 | 34.757 | mV | tt | 34.757 | 34.757 | met on the schematic |
| output switch opened before ph_z, worst sample of the frame, forced trips included | at least 2 | 79.8 | ns | tt | 79.8 | 79.8 | met on the schematic |
| share of the held result that the SAR plates keep at the end of their hold | at least 0.9 | 0.94977 | V/V | tt | 0.94977 | 0.94977 | met on the schematic |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| function_tt | tt | 2.97227 | mV | schematic |
| function | tt | 2.97227 | mV | schematic |
| handoff | tt | 34.7567 | mV | schematic |
| hold_margin | tt | 79.8 | ns | schematic |
| sar_share | tt | 0.949766 | V/V | schematic |

Every run, as its bench printed it:

| run | error_mv | held_error_mv | kept_off_mv | cm_error_mv | trip_ns | switch_margin_ns | sar_ratio | sar_pedestal_mv | idle_ua | beyond_ok | held_ok | done_at | done_us | vin_0 | trip_ns_0 | open_ns_0 | z_ns_0 | vin_1 | trip_ns_1 | open_ns_1 | z_ns_1 | vin_2 | trip_ns_2 | open_ns_2 | z_ns_2 | vin_3 | trip_ns_3 | open_ns_3 | z_ns_3 | vin_4 | trip_ns_4 | open_ns_4 | z_ns_4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| frame tt | 2.97227 | 5.258 | 2.12475 | 34.7567 | 789.07 | 79.8 | 0.949766 | -2.20689 | 5.06411 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_1 | 4.86397 | 7.105 | 2.13171 | 40.1382 | 803.28 | 68.16 | 0.949824 | -2.17092 | 4.9215 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_2 | 5.9815 | 8.313 | 1.9971 | 46.0748 | 777.54 | 82.39 | 0.949586 | -2.24048 | 5.18702 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_3 | 7.2323 | 9.538 | 2.21291 | 28.6834 | 782.53 | 85.77 | 0.949719 | -2.2249 | 5.15996 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_4 | 2.52807 | 4.836 | 2.05338 | 34.4693 | 785.12 | 78.78 | 0.94964 | -2.22141 | 5.1409 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_5 | 6.45845 | 4.175 | 2.10033 | 34.3796 | 786.34 | 83.17 | 0.949762 | -2.20436 | 5.1128 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_6 | 1.7951 | 2.544 | 2.15925 | 46.7062 | 799.68 | 71.98 | 0.949876 | -2.17902 | 4.93177 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_7 | - | - | - | - | - | - | - | - | - | - | - | 0 | 0 | -0.125 | -8000 | -8000 | -8000 | 0 | -9000 | -9000 | -9000 | 0.125 | -10000 | -10000 | -10000 | -0.3 | -11000 | -11000 | -11000 | 0.3 | -12000 | -12000 | -12000 |
| frame tt_sample_8 | 2.28927 | 3.133 | 2.10476 | 51.3635 | 797.16 | 77.84 | 0.949917 | -2.16806 | 4.93931 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_9 | 4.39783 | 4.822 | 2.05648 | 34.538 | 777.28 | 85.32 | 0.949659 | -2.21821 | 5.16833 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
| frame tt_sample_10 | 7.19825 | 9.474 | 1.95493 | 31.5383 | 799.26 | 71.02 | 0.949814 | -2.2005 | 4.95384 | 1 | 1 | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - | - |
