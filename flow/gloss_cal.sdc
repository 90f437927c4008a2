current_design gloss_cal

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
# cmp settles within the comparator's 25 ns decision time after strobe rises, and
# cal and rst_n come from outside with no phase to clk (cal is synchronised inside)
set inputs [get_ports {rst_n cal cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n cal cmp}]
set_input_delay -clock clk -max 30 $inputs
set_input_delay -clock clk -min 2 $inputs

# every output drives one buf_2 of gloss_logic
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
