# Transmitter control constraints
current_design tx_control

set clk_period 1.0
set trim_period 10.0

# Clocks
create_clock -name CLK -period $clk_period [get_ports CLK]
create_clock -name TRIM_WE -period $trim_period [get_ports TRIM_WE]

# The host writes the trim code while HOLD keeps the transmitter idle, and HOLD
# ends only at a later CLK edge, so no path between the two clocks is timed.
set_clock_groups -name host_clocks -asynchronous -group CLK -group TRIM_WE

# Propagate the clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every cell and net delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host inputs launched after the rising CLK edge
set clk_inputs [get_ports {DATA EN RESET_N}]
set_input_delay -clock CLK -max [expr {0.4 * $clk_period}] $clk_inputs
set_input_delay -clock CLK -min [expr {0.05 * $clk_period}] $clk_inputs

# Trim code launched after the rising TRIM_WE edge
set_input_delay -clock TRIM_WE -max [expr {0.5 * $trim_period}] [get_ports {TRIM_D[*]}]
set_input_delay -clock TRIM_WE -min [expr {0.05 * $trim_period}] [get_ports {TRIM_D[*]}]

# The pulse driver samples HOLD at the next rising CLK edge
set_output_delay -clock CLK -max [expr {0.25 * $clk_period}] [get_ports HOLD]
set_output_delay -clock CLK -min 0.0 [get_ports HOLD]

# SEND as the pulse driver needs it. The driver latches SEND while CLK is
# low, and the send_setup bench at the slow corner, the worst of tt, slow and
# fast, has SEND arrive 281 ps before the rising CLK edge and stay 27 ps after
# it. Each side gets 30 ps more for the wire between the blocks.
set send_setup 0.281
set send_hold 0.027
set wire_margin 0.030
set_output_delay -clock CLK -max [expr {$send_setup + $wire_margin}] [get_ports SEND]
set_output_delay -clock CLK -min [expr {-($send_hold + $wire_margin)}] [get_ports SEND]

# REF_EN and TRIM set the bias of the precharge reference, which is given
# 300 ns to settle before the first pulse, so no clock edge samples them. They
# still get an output delay, so that every output is constrained.
set_output_delay -clock CLK 0.0 [get_ports REF_EN]
set_output_delay -clock TRIM_WE 0.0 [get_ports {TRIM[*]}]
set_false_path -to [get_ports {REF_EN TRIM[*]}]
