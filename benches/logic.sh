#!/bin/sh
# Icarus reset test of cal_search; prints unknown_outputs = N.
set -e
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/reset_tb.vvp" rtl/cal_search.sv tests/logic/reset_tb.sv
vvp -n "$out/reset_tb.vvp" > "$out/reset.log"
cat "$out/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset.log"
