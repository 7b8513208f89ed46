# ---------------------------------------------------------------------------
# chsel.sdc  channel controller timing constraints
# ---------------------------------------------------------------------------

set clk_period 1000.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Ports
# en, st, sel and rst_n are asynchronous to clk and land on synchronisers.
# Ports get a fifth of the period outside and no least delay, so hold is
# timed from the pins themselves.
set inputs [list [get_ports rst_n] [get_ports en] [get_ports st] [get_ports sel*]]
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.01 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
