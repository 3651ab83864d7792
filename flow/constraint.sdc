current_design phase_acc

set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs and outputs
# The comparators and start enter two-register synchronisers, and window is
# loaded only as a run starts, some clocks after start rises, so none of them
# has a real budget. A fifth of the period on every port (rst_n included, for
# recovery and removal) still keeps their wires short.
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]
