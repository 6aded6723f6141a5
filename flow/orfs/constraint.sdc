current_design code_logic

# the benches clock the logic at f_LO / 7 (7.6503 ns at 915 MHz), and run.sh
# refuses a period that differs from theirs by 1 ps or more. Nothing is kept in
# hand, so duty-cycle error of the divided clock and the wiring to the selectors,
# which this flow does not see, must come out of the slack
set clk_period 7.650
create_clock -name clk -period $clk_period [get_ports clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# inputs
# the bench changes the codes on the falling edge of clk, half a period after
# the rising edge. rst_n is released away from any clock edge, and is timed
# like the codes so that recovery and removal are checked on the reset tree
set_input_delay [expr {$clk_period / 2}] -clock clk [all_inputs -no_clocks]

# outputs
# the phase selectors are not clocked, so only the late side carries a budget
set_output_delay [expr {$clk_period / 2}] -clock clk -max [all_outputs]
set_output_delay 0 -clock clk -min [all_outputs]
