# The spine block's constraints: SPEC.md's table "Block sign-off values",
# stated here once. ORFS reads this file (the platform takes the clock
# period for ABC from the clk_period line, the first it finds), the
# sign-off STA reads the flow's final copy of it, and block.signoff_values
# compares what OpenSTA reads back with the table.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_delay  1.0 -clock clk [all_inputs -no_clocks]
set_output_delay 1.0 -clock clk [all_outputs]
set_input_transition 0.10 [all_inputs]
set_load 0.010 [all_outputs]
# on cell and net delays alike; the limits (max_transition,
# max_capacitance, max_fanout) are the Liberty's own: none is set here
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
