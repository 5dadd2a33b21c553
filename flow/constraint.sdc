current_design rt_trimctl

# 10 ns against the 1 MHz tester clock, so the slack shows the logic's own margin
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# start, check, ready, cmp and rst_n are asynchronous and each passes two flip-flops inside, so they are
# not timed
set asynchronous_inputs [get_ports {start check ready cmp rst_n}]
set_false_path -from $asynchronous_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $asynchronous_inputs

# the fuses are static once blown, so their paths to code and fuse_error are not timed
set fuse_inputs [get_ports {fuse[*] fuse_parity}]
set_false_path -from $fuse_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $fuse_inputs

# advance is sampled on clk like a register input
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {advance[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {advance[*]}]

# code and centre drive the macro's pins, and the flags go to the tester
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
