current_design albite_sar

set period 31.25
create_clock -name clk -period $period [get_ports clk]

# clock edge from the analog top
set_input_transition 0.2 [get_ports clk]

# The tree's latency counts toward the 3 ns output rule, so the clock is
# propagated as soon as the tree exists.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# comparator latch and microcontroller
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports decision]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n slow}]

# An input's load is the charge it draws over a 0 to 1.8 V step at tt, divided
# by 1.8 V, on the cell's extraction. That is 4.1 fF for albite_driver, 18.1 fF
# for the bootstrap switch, 8.9 fF for the sub-array switch and 4.1 fF for the
# comparator's enable. Each output to the analog top also runs 0.5 mm across
# the DAC, taken at the 0.215 fF/um of met3, the platform's most capacitive
# routing layer.
set wire 0.1075
set driver 0.0041

# 16 drivers and the wire
set_load [expr {16 * $driver + $wire}] [get_ports {level_p[16] level_p[15] level_n[16] level_n[15]}]
# 8 drivers and the wire
set_load [expr {8 * $driver + $wire}] [get_ports {level_p[14] level_p[13] level_n[14] level_n[13]}]
# 4 drivers and the wire
set_load [expr {4 * $driver + $wire}] [get_ports {level_p[12] level_p[11] level_n[12] level_n[11]}]
# 2 drivers and the wire
set_load [expr {2 * $driver + $wire}] [get_ports {level_p[10] level_p[9] level_n[10] level_n[9]}]
# 1 driver and the wire
set_load [expr {$driver + $wire}] [get_ports {level_p[8] level_p[7] level_p[6] level_p[5] level_p[4]
    level_p[3] level_p[2] level_p[1] level_p[0] level_n[8] level_n[7] level_n[6] level_n[5]
    level_n[4] level_n[3] level_n[2] level_n[1] level_n[0]}]
# two bootstrap switches, the sub-array switch and the wire
set_load [expr {2 * 0.0181 + 0.0089 + $wire}] [get_ports sample]
# comparator clock gate and the wire
set_load [expr {0.0041 + $wire}] [get_ports enable]
# microcontroller input and its wire
set_load 0.010 [get_ports {data[*] valid}]

# The comparator's SR latch changes after the rising edge, within its 3 ns
# decision time, and the logic takes it at the next falling edge.
set_input_delay -clock clk -max 3.0 [get_ports decision]
set_input_delay -clock clk -min 0.0 [get_ports decision]

# The speed selection is asynchronous to clk and enters through a two-register
# synchronizer, so only the path into its first register goes untimed.
set_input_delay -clock clk 0.0 [get_ports slow]
set_false_path -from [get_ports slow]

# microcontroller budget, half a period
set_input_delay -clock clk -clock_fall -max [expr {$period / 2}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [get_ports {data[*] valid}]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports {data[*] valid}]

# The DAC drivers, the switches and the comparator's clock gate must see their
# inputs within 3 ns of the falling edge at the clk port, tree included.
set analog_budget 3.0
set analog_outputs [get_ports {level_p[*] level_n[*] enable sample}]
set_output_delay -clock clk -clock_fall -max [expr {$period - $analog_budget}] $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
