current_design taper_slope_ctrl

set period 305.18
set input_max [expr {0.20 * $period}]
set input_min [expr {0.02 * $period}]
set output_max [expr {0.20 * $period}]
set output_min 0.0

create_clock -name CLK -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# soc pins
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock CLK -max $input_max $inputs
set_input_delay -clock CLK -min $input_min $inputs
set_output_delay -clock CLK -max $output_max [all_outputs]
set_output_delay -clock CLK -min $output_min [all_outputs]

# START, RANGE and CAL enter only through the controller's own two-flop synchronisers, and RST_N is
# released into an idle machine whose next state is its reset state, so none of the four is timed.
set_false_path -from [get_ports {START RANGE CAL RST_N}]

# design rules
set_max_fanout 10 [current_design]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
