set period 200.0
set clock_port [get_ports clk]
set data_inputs [get_ports {rst_n force_en force_code[*] up}]

# clock
create_clock -name clk -period $period $clock_port
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports at a fifth of the period
set_input_delay -max [expr {0.2 * $period}] -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# asynchronous inputs
# up comes from the comparator with no relation to clk and is sampled on both
# edges. rst_n is released through the two-stage synchroniser, and the
# register stays held until then. Neither has a hold or removal check, and
# their setup budget stays as a bound on the path to the first registers.
set_false_path -hold -from [get_ports {up rst_n}]

# test inputs
# force_en and force_code are static while the clock runs, so they get no
# hold check and hold repair leaves their paths alone.
set_false_path -hold -from [get_ports {force_en force_code[*]}]
