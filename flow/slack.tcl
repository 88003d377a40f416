# Worst slack of the routed ready logic at one corner

read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS_DIR)/6_final.v
link_design filtemp_ctrl
read_spef $::env(RESULTS_DIR)/6_final.spef

# Read the constraints as after the clock tree, with the derates
set ::clock_tree_built 1
source $::env(CTRL_SDC)

foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    puts [format "%s_slack_ns = %.4f" $name $slack]
}
