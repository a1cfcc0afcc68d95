<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=ss_cold SAMPLES_offset=20`

Recorded on 2026-12-22 22:16 UTC, from a run on commit bfd610a.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | -1.555 | mV | ss_cold sample 5 | -1.555 | 0.43742 | met on the schematic |
| input-referred offset before calibration, reported | no limit | 9.8521 | mV | ss_cold sample 1 | 4.0197 | 11.145 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | ss_cold sample 1 | -0.95607 | mV | schematic |
| offset | ss_cold sample 2 | 0.0940719 | mV | schematic |
| offset | ss_cold sample 3 | -0.361121 | mV | schematic |
| offset | ss_cold sample 4 | 0.437421 | mV | schematic |
| offset | ss_cold sample 5 | -1.55504 | mV | schematic |
| offset | ss_cold sample 6 | -0.509698 | mV | schematic |
| offset | ss_cold sample 7 | -1.23702 | mV | schematic |
| offset | ss_cold sample 8 | 0.419983 | mV | schematic |
| offset | ss_cold sample 9 | -0.322856 | mV | schematic |
| offset | ss_cold sample 10 | -0.961694 | mV | schematic |
| offset | ss_cold sample 11 | 0.0165957 | mV | schematic |
| offset | ss_cold sample 12 | -0.693645 | mV | schematic |
| offset | ss_cold sample 13 | -0.797955 | mV | schematic |
| offset | ss_cold sample 14 | -0.515679 | mV | schematic |
| offset | ss_cold sample 15 | 0.335792 | mV | schematic |
| offset | ss_cold sample 16 | 0.151101 | mV | schematic |
| offset | ss_cold sample 17 | -1.29743 | mV | schematic |
| offset | ss_cold sample 18 | -0.0758536 | mV | schematic |
| offset | ss_cold sample 19 | -0.672744 | mV | schematic |
| offset | ss_cold sample 20 | -0.118593 | mV | schematic |
| offset_untrimmed | ss_cold sample 1 | 9.85213 | mV | schematic |
| offset_untrimmed | ss_cold sample 2 | 7.01111 | mV | schematic |
| offset_untrimmed | ss_cold sample 3 | 6.53253 | mV | schematic |
| offset_untrimmed | ss_cold sample 4 | 6.21255 | mV | schematic |
| offset_untrimmed | ss_cold sample 5 | 5.76274 | mV | schematic |
| offset_untrimmed | ss_cold sample 6 | 10.6954 | mV | schematic |
| offset_untrimmed | ss_cold sample 7 | 5.42835 | mV | schematic |
| offset_untrimmed | ss_cold sample 8 | 8.14371 | mV | schematic |
| offset_untrimmed | ss_cold sample 9 | 6.56934 | mV | schematic |
| offset_untrimmed | ss_cold sample 10 | 10.6809 | mV | schematic |
| offset_untrimmed | ss_cold sample 11 | 9.90611 | mV | schematic |
| offset_untrimmed | ss_cold sample 12 | 7.08106 | mV | schematic |
| offset_untrimmed | ss_cold sample 13 | 6.04031 | mV | schematic |
| offset_untrimmed | ss_cold sample 14 | 8.36118 | mV | schematic |
| offset_untrimmed | ss_cold sample 15 | 6.47686 | mV | schematic |
| offset_untrimmed | ss_cold sample 16 | 6.40621 | mV | schematic |
| offset_untrimmed | ss_cold sample 17 | 4.01968 | mV | schematic |
| offset_untrimmed | ss_cold sample 18 | 10.4686 | mV | schematic |
| offset_untrimmed | ss_cold sample 19 | 7.92761 | mV | schematic |
| offset_untrimmed | ss_cold sample 20 | 11.1446 | mV | schematic |

Every run, as its bench printed it:

| run | hp7 | hn7 | sar0 | sar7 | sar8 | done_at | done_us | sar_gain | held_offset_mv | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset ss_cold_sample_1 | -0.0730238 | -0.0709608 | 0.0378435 | -0.00367241 | 0.380443 | 7.96018e-06 | 7.96018 | 3.84115 | -0.515765 | 9.85213 | -0.95607 |
| offset ss_cold_sample_2 | -0.0767246 | -0.0788896 | 0.0269144 | 0.000361125 | 0.384243 | 7.96018e-06 | 7.96018 | 3.83882 | 0.54124 | 7.01111 | 0.0940719 |
| offset ss_cold_sample_3 | -0.0522738 | -0.0526279 | 0.025009 | -0.00138251 | 0.381455 | 7.96018e-06 | 7.96018 | 3.82838 | 0.0885175 | 6.53253 | -0.361121 |
| offset ss_cold_sample_4 | -0.0575762 | -0.0611152 | 0.0237682 | 0.0016735 | 0.384257 | 7.96018e-06 | 7.96018 | 3.82584 | 0.884757 | 6.21255 | 0.437421 |
| offset ss_cold_sample_5 | -0.062263 | -0.0578073 | 0.0220981 | -0.00596304 | 0.377501 | 7.96018e-06 | 7.96018 | 3.83464 | -1.11393 | 5.76274 | -1.55504 |
| offset ss_cold_sample_6 | -0.0725934 | -0.072353 | 0.0410357 | -0.00195558 | 0.381719 | 7.96018e-06 | 7.96018 | 3.83675 | -0.0600975 | 10.6954 | -0.509698 |
| offset ss_cold_sample_7 | -0.0686166 | -0.0654263 | 0.0207812 | -0.00473563 | 0.378092 | 7.96018e-06 | 7.96018 | 3.82827 | -0.79759 | 5.42835 | -1.23702 |
| offset ss_cold_sample_8 | -0.0662507 | -0.069711 | 0.0312434 | 0.00161127 | 0.385263 | 7.96019e-06 | 7.96019 | 3.83651 | 0.865083 | 8.14371 | 0.419983 |
| offset ss_cold_sample_9 | -0.0557753 | -0.0562703 | 0.025147 | -0.00123587 | 0.381558 | 7.96018e-06 | 7.96018 | 3.82794 | 0.123748 | 6.56934 | -0.322856 |
| offset ss_cold_sample_10 | -0.0691148 | -0.067029 | 0.0409816 | -0.00368994 | 0.380001 | 7.96019e-06 | 7.96019 | 3.83691 | -0.521433 | 10.6809 | -0.961694 |
| offset ss_cold_sample_11 | -0.0610094 | -0.0628347 | 0.0379433 | 6.35665e-05 | 0.383093 | 7.96021e-06 | 7.96021 | 3.83029 | 0.45633 | 9.90611 | 0.0165957 |
| offset ss_cold_sample_12 | -0.0698253 | -0.0688114 | 0.0271337 | -0.00265796 | 0.380529 | 7.96019e-06 | 7.96019 | 3.83187 | -0.253475 | 7.08106 | -0.693645 |
| offset ss_cold_sample_13 | -0.0702406 | -0.0688218 | 0.0231812 | -0.00306236 | 0.380713 | 7.96019e-06 | 7.96019 | 3.83775 | -0.3547 | 6.04031 | -0.797955 |
| offset ss_cold_sample_14 | -0.0644045 | -0.0641025 | 0.032043 | -0.00197626 | 0.381259 | 7.96019e-06 | 7.96019 | 3.83235 | -0.0754925 | 8.36118 | -0.515679 |
| offset ss_cold_sample_15 | -0.0612409 | -0.0643809 | 0.0248151 | 0.00128654 | 0.384422 | 7.96018e-06 | 7.96018 | 3.83135 | 0.785018 | 6.47686 | 0.335792 |
| offset ss_cold_sample_16 | -0.0583516 | -0.0607333 | 0.0245288 | 0.000578551 | 0.383469 | 7.96019e-06 | 7.96019 | 3.82891 | 0.595405 | 6.40621 | 0.151101 |
| offset ss_cold_sample_17 | -0.0770132 | -0.0735823 | 0.0154362 | -0.00498233 | 0.379033 | 7.96018e-06 | 7.96018 | 3.84015 | -0.857735 | 4.01968 | -1.29743 |
| offset ss_cold_sample_18 | -0.0775629 | -0.079038 | 0.0402852 | -0.0002919 | 0.384528 | 7.96019e-06 | 7.96019 | 3.8482 | 0.368767 | 10.4686 | -0.0758536 |
| offset ss_cold_sample_19 | -0.0627305 | -0.0618152 | 0.0303643 | -0.00257674 | 0.380443 | 7.96018e-06 | 7.96018 | 3.8302 | -0.228843 | 7.92761 | -0.672744 |
| offset ss_cold_sample_20 | -0.0743547 | -0.0756797 | 0.0427775 | -0.000455208 | 0.383386 | 7.96018e-06 | 7.96018 | 3.83841 | 0.331257 | 11.1446 | -0.118593 |
