current_design vga_sequencer

set period 50.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

# PORTS
set inputs [get_ports {start start_code[*] step_clocks[*]}]
set_input_delay $port_delay -clock clk $inputs
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n is asynchronous to clk and has no input delay, so its path to the reset pins is bounded to a fifth of
# the period instead. Removal is not checked. While start is low every register's next state equals its
# reset value, so a release close to a clock edge changes nothing.
set_max_delay $port_delay -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
