# Prindel controller constraints
current_design prindel_ctrl

# modulator clock
set period 625.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derate early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst bitstream}]
set_load 0.01 [all_outputs]

# The core's bit moves 26.3 ns after the rising edge for a 1 mV comparator input at ss_cold,
# and later as that input nears zero. dout takes it at the falling edge.
set_input_delay -clock clk -max 26.3 [get_ports bitstream]
set_input_delay -clock clk -min 0.0 [get_ports bitstream]

# The SoC samples the outputs on the rising edge.
set_output_delay -clock clk -max 100.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# The reset asserts asynchronously and is released through the synchroniser, so its
# port path keeps a bound but no hold check.
set_input_delay -clock clk 0.0 [get_ports rst]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]
