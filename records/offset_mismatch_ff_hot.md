<!-- written by measure/record.py from the run below; do not edit by hand -->

Command: `make sweep-offset SWEEP_CORNERS=ff_hot`

Recorded on 2026-12-20 18:52 UTC, from a run on commit aef04d7.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred offset after calibration | at least -2.5, at most 2.5 | 2.0359 | mV | ff_hot sample 9 | -1.0891 | 2.0359 | met on the schematic |
| input-referred offset before calibration, reported | no limit | -1.5906 | mV | ff_hot sample 1 | -4.9227 | 3.6239 | measured on the schematic (stretch) |

| row | where | value | unit | netlist |
|---|---|---|---|---|
| offset | ff_hot sample 1 | 0.436423 | mV | schematic |
| offset | ff_hot sample 2 | -0.960796 | mV | schematic |
| offset | ff_hot sample 3 | -0.851416 | mV | schematic |
| offset | ff_hot sample 4 | -0.15917 | mV | schematic |
| offset | ff_hot sample 5 | -1.08629 | mV | schematic |
| offset | ff_hot sample 6 | 0.361396 | mV | schematic |
| offset | ff_hot sample 7 | -1.08906 | mV | schematic |
| offset | ff_hot sample 8 | 0.199894 | mV | schematic |
| offset | ff_hot sample 9 | 2.03587 | mV | schematic |
| offset | ff_hot sample 10 | -0.414902 | mV | schematic |
| offset | ff_hot sample 11 | -0.0570028 | mV | schematic |
| offset | ff_hot sample 12 | 0.0905287 | mV | schematic |
| offset | ff_hot sample 13 | -0.769921 | mV | schematic |
| offset | ff_hot sample 14 | 0.753849 | mV | schematic |
| offset | ff_hot sample 15 | 1.11152 | mV | schematic |
| offset | ff_hot sample 16 | 0.31369 | mV | schematic |
| offset | ff_hot sample 17 | 0.572498 | mV | schematic |
| offset | ff_hot sample 18 | -0.870584 | mV | schematic |
| offset | ff_hot sample 19 | -0.505799 | mV | schematic |
| offset | ff_hot sample 20 | 0.0870646 | mV | schematic |
| offset_untrimmed | ff_hot sample 1 | -1.59063 | mV | schematic |
| offset_untrimmed | ff_hot sample 2 | 2.94309 | mV | schematic |
| offset_untrimmed | ff_hot sample 3 | -0.9273 | mV | schematic |
| offset_untrimmed | ff_hot sample 4 | -2.22003 | mV | schematic |
| offset_untrimmed | ff_hot sample 5 | -1.10571 | mV | schematic |
| offset_untrimmed | ff_hot sample 6 | 0.317775 | mV | schematic |
| offset_untrimmed | ff_hot sample 7 | -4.92274 | mV | schematic |
| offset_untrimmed | ff_hot sample 8 | -1.86218 | mV | schematic |
| offset_untrimmed | ff_hot sample 9 | -1.89018 | mV | schematic |
| offset_untrimmed | ff_hot sample 10 | 1.86708 | mV | schematic |
| offset_untrimmed | ff_hot sample 11 | 3.62394 | mV | schematic |
| offset_untrimmed | ff_hot sample 12 | 0.169538 | mV | schematic |
| offset_untrimmed | ff_hot sample 13 | 1.19822 | mV | schematic |
| offset_untrimmed | ff_hot sample 14 | -3.20163 | mV | schematic |
| offset_untrimmed | ff_hot sample 15 | -0.936712 | mV | schematic |
| offset_untrimmed | ff_hot sample 16 | -3.57572 | mV | schematic |
| offset_untrimmed | ff_hot sample 17 | 0.464791 | mV | schematic |
| offset_untrimmed | ff_hot sample 18 | -2.94667 | mV | schematic |
| offset_untrimmed | ff_hot sample 19 | 3.62074 | mV | schematic |
| offset_untrimmed | ff_hot sample 20 | -1.95588 | mV | schematic |

Every run, as its bench printed it:

| run | hp7 | hn7 | sar0 | sar7 | sar8 | done_at | done_us | sar_gain | held_offset_mv | untrimmed_mv | offset_mv |
|---|---|---|---|---|---|---|---|---|---|---|---|
| offset ff_hot_sample_1 | 0.0987726 | 0.0885292 | -0.00530667 | 0.001456 | 0.335078 | 6.96015e-06 | 6.96015 | 3.33622 | 2.56085 | -1.59063 | 0.436423 |
| offset ff_hot_sample_2 | 0.102424 | 0.0978306 | 0.00981335 | -0.00320365 | 0.330233 | 6.96015e-06 | 6.96015 | 3.33437 | 1.14826 | 2.94309 | -0.960796 |
| offset ff_hot_sample_3 | 0.0996912 | 0.0948111 | -0.00309553 | -0.00284221 | 0.33098 | 6.96013e-06 | 6.96013 | 3.33822 | 1.22002 | -0.9273 | -0.851416 |
| offset ff_hot_sample_4 | 0.0984585 | 0.0907863 | -0.00739933 | -0.000530512 | 0.332769 | 6.96015e-06 | 6.96015 | 3.33299 | 1.91806 | -2.22003 | -0.15917 |
| offset ff_hot_sample_5 | 0.0791344 | 0.0752172 | -0.00370014 | -0.00363514 | 0.331004 | 6.96015e-06 | 6.96015 | 3.34639 | 0.97929 | -1.10571 | -1.08629 |
| offset ff_hot_sample_6 | 0.0727662 | 0.0631125 | 0.00106238 | 0.00120821 | 0.335527 | 6.96015e-06 | 6.96015 | 3.34319 | 2.41343 | 0.317775 | 0.361396 |
| offset ff_hot_sample_7 | 0.0713718 | 0.0673065 | -0.0164425 | -0.00363759 | 0.330373 | 6.96015e-06 | 6.96015 | 3.34011 | 1.01632 | -4.92274 | -1.08906 |
| offset ff_hot_sample_8 | 0.0976454 | 0.0884547 | -0.00621791 | 0.000667458 | 0.334573 | 6.96015e-06 | 6.96015 | 3.33906 | 2.29767 | -1.86218 | 0.199894 |
| offset ff_hot_sample_9 | 0.0912913 | 0.074794 | -0.00631343 | 0.00680005 | 0.340811 | 6.96015e-06 | 6.96015 | 3.34011 | 4.12432 | -1.89018 | 2.03587 |
| offset ff_hot_sample_10 | 0.103935 | 0.0971435 | 0.00622597 | -0.00138353 | 0.332077 | 6.96015e-06 | 6.96015 | 3.33461 | 1.69795 | 1.86708 | -0.414902 |
| offset ff_hot_sample_11 | 0.103406 | 0.0952774 | 0.0120824 | -0.000190051 | 0.333216 | 6.96015e-06 | 6.96015 | 3.33406 | 2.03213 | 3.62394 | -0.0570028 |
| offset ff_hot_sample_12 | 0.0771963 | 0.0685884 | 0.000566211 | 0.000302341 | 0.334275 | 6.96015e-06 | 6.96015 | 3.33973 | 2.15198 | 0.169538 | 0.0905287 |
| offset ff_hot_sample_13 | 0.0722958 | 0.0672264 | 0.00401048 | -0.00257696 | 0.332127 | 6.96015e-06 | 6.96015 | 3.34704 | 1.26735 | 1.19822 | -0.769921 |
| offset ff_hot_sample_14 | 0.0965269 | 0.0852367 | -0.0106847 | 0.00251579 | 0.336242 | 6.96015e-06 | 6.96015 | 3.33726 | 2.82256 | -3.20163 | 0.753849 |
| offset ff_hot_sample_15 | 0.0975163 | 0.0847653 | -0.00312775 | 0.00371145 | 0.337619 | 6.96015e-06 | 6.96015 | 3.33907 | 3.18776 | -0.936712 | 1.11152 |
| offset ff_hot_sample_16 | 0.0959407 | 0.0862764 | -0.0119241 | 0.00104608 | 0.33452 | 6.96015e-06 | 6.96015 | 3.33474 | 2.41606 | -3.57572 | 0.31369 |
| offset ff_hot_sample_17 | 0.0822485 | 0.0715038 | 0.00155489 | 0.00191521 | 0.336452 | 6.96015e-06 | 6.96015 | 3.34537 | 2.68617 | 0.464791 | 0.572498 |
| offset ff_hot_sample_18 | 0.0916661 | 0.0870959 | -0.00983982 | -0.00290714 | 0.331023 | 6.96015e-06 | 6.96015 | 3.3393 | 1.14255 | -2.94667 | -0.870584 |
| offset ff_hot_sample_19 | 0.0764041 | 0.0700772 | 0.0121056 | -0.00169109 | 0.332649 | 6.96015e-06 | 6.96015 | 3.3434 | 1.58172 | 3.62074 | -0.505799 |
| offset ff_hot_sample_20 | 0.0753153 | 0.0666388 | -0.00653487 | 0.000290896 | 0.334406 | 6.96015e-06 | 6.96015 | 3.34115 | 2.16912 | -1.95588 | 0.0870646 |
