current_design cal_search
source /opt/signoff/sdc.tcl

# Timed at the 2 MS/s stretch, where ph_c rises 20 ns before the edge and the StrongARM decides within 15 ns of it
# (14.1 ns at the slowest crossed corner), and the codes must settle by ph_p, 265 ns after the edge.
set clk_period 500.0
set cmp_settled 495.0
set cmp_earliest 480.0
set codes_needed 265.0
set sequencer_delay 5.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays
set outside [at_mean_arrival clk]
set sequenced [get_ports {rst_n start trim_load trim_in[*]}]
set_input_delay {*}$outside -max $cmp_settled [get_ports cmp]
set_input_delay {*}$outside -min $cmp_earliest [get_ports cmp]
set_input_delay {*}$outside -max $sequencer_delay $sequenced
set_input_delay {*}$outside -min 0.0 $sequenced
set_output_delay {*}$outside -max [expr {$clk_period - $codes_needed}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
