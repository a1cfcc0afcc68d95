<!-- written by model/row.py from the runs named below; do not edit by hand -->

Command: `make row-columns ROW_COLUMNS=4096 ROW_ROWS=8 ROW_SEED=1 ROW_MODEL=build/scratch/hilt_ramp.sv`

Recorded on 2026-12-21 14:22 UTC, from a run on commit b76304a. The block terms come from `make row-blocks ROW_SAMPLES=10` on commit b6ecfbe (the nominal run and 10 mismatch samples at tt, 141 conversions in 2377 s of CPU), and every figure below comes from the model (build/scratch/hilt_ramp.sv).

4096 columns, 8 rows of pixels from -125 to +125 mV, seed 1, StrongARM offset 0.1250 mV and decision noise 0.4406 mV rms.

| term | nominal | mean | standard deviation | unit |
|---|---|---|---|---|
| capacitor ratio (gain) | 3.99997 | 4.00229 | 0.004598 | V/V |
| detector's static threshold | -15.8059 | -15.6653 | 1.26 | mV |
| P source current, mid-swing | 1.11433 | 1.09919 | 0.02327 | uA |
| N source current, mid-swing | 1.11409 | 1.09949 | 0.03163 | uA |

| figure | limit | value | columns outside |
|---|---|---|---|
| trimmed offset, input-referred | -2.5 to 2.5 mV | -1.220 to +1.353 mV, mean +0.193 mV, 0.519 mV rms | 0 of 4096 |
| gain | 3.96 to 4.04 V/V | 3.9852 to 4.0172 | 0 of 4096 |
| calibration | at most 12 cycles | at most 6 | 0 of 4096 |
| column fixed-pattern noise, input-referred | none | 0.528 mV rms | - |

The worst column (largest trimmed offset):

| column | offset (mV) | gain | cycles | done | code |
|---|---|---|---|---|---|
| 2916 | +1.353 | 3.9997 | 6 | yes | 2 |

Columns outside a limit:

none

CPU 212 s, wall 212 s.

The model differs from model/hilt_ramp.sv of that commit as follows:

```diff
--- model/hilt_ramp.sv
+++ build/scratch/hilt_ramp.sv
@@ -234,14 +234,18 @@
     return kept[low] + (kept[low + 1] - kept[low]) * (value - kept_held[low]) / (kept_held[low + 1] - kept_held[low]);
   endfunction
 
+  task automatic rebuild();
+    build_side(P, start[P]);
+    build_side(N, vdd - start[N]);
+  endtask
+
   initial begin
     read_parameters();
     check_all();
     for (int k = 1; k < KEPT; k++)
       if (kept_held[k] <= kept_held[k - 1]) fail("kept_held is not rising");
     if (share <= 0 || x_ratio <= 0 || window <= 0) fail("share, x_ratio or window is not positive");
-    build_side(P, start[P]);
-    build_side(N, vdd - start[N]);
+    rebuild();
     held = 0;
     sar = 0;
     common_mode = vdd / 2;
```
