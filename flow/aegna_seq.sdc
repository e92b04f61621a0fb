# CLOCK
create_clock -name clk -period 30517.578 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# INPUTS
# en and rst_n come from the host, por and dead from the channel's analog, all with
# no relation to clk. Each is synchronised before it releases a flop, and its
# asynchronous set or clear is judged on transistors (en pulses of review finding R9,
# the power-on runs), so all four are false paths here.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en rst_n por dead}]
set_input_delay 0 -clock clk [get_ports {en rst_n por dead}]
set_false_path -from [get_ports {en rst_n por dead}]

# OUTPUTS
# Each output drives analog switch gates, about 20 fF, and must settle within
# a tenth of a period.
set_load 0.02 [get_ports {pd pd_b rst_a rst_a_b ready}]
set_output_delay [expr {0.9 * 30517.578}] -clock clk [get_ports {pd pd_b rst_a rst_a_b ready}]
