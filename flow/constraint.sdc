# filtemp ready logic constraints

source /opt/signoff/sdc.tcl

set clk_period 100.0

# Clock at 10 MHz
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive the inputs and load ready
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [get_ports ready]

# Budget ready from the mean clock arrival
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# Bound en and good_lv, which are asynchronous to clk, and take them out of hold
set_max_delay -ignore_clock_latency 5.0 -from [get_ports {en good_lv}]
set_false_path -hold -from [get_ports {en good_lv}]
