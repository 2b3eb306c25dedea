current_design offset_search

create_clock -name clk -period 50 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
# one sky130_fd_sc_hd__buf_1 input (2.1 fF) and about 3 fF of wire
set_load 0.005 [all_outputs]

# The comparator decides on the falling edge of comp_clk, the gated clock that
# leaves the block, so cmp is timed from that port with the clock gate and tree
# in front of it. 2 ns allows for the StrongARM, its SR latch and a
# sky130_fd_sc_hd__buf_1; its fastest output is taken as 0.5 ns.
create_generated_clock -name comp_clk -source [get_ports clk] -divide_by 1 [get_ports comp_clk]
set_input_delay -clock comp_clk -clock_fall -max 2.0 [get_ports cmp]
set_input_delay -clock comp_clk -clock_fall -min 0.5 [get_ports cmp]

# rst_n and en are asynchronous and only reach the reset synchroniser, whose
# second stage drives the other registers' resets and is timed as usual. Their
# wires keep a bound of a fifth of a period in place of recovery, and no removal
# check.
set_input_delay -clock clk 0.0 [get_ports {rst_n en}]
set_max_delay -ignore_clock_latency -from [get_ports {rst_n en}] 10.0
set_false_path -hold -from [get_ports {rst_n en}]

# half a period is left to the DAC switches to settle after code and done change
set_output_delay -clock clk -max 25.0 [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done}]
