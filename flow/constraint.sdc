current_design wake_seq

set clk_period 38.46
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# en and rst_n only clear the registers asynchronously; timing them against clk bounds
# recovery and removal of the clear tree
set inputs [list [get_ports en] [get_ports rst_n]]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

set outputs [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_load 0.01 $outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
