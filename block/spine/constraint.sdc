# One clock for the counter and the samplers; its period comes
# from config.mk (CLOCK_PERIOD, ns) so the flow and the STA test agree.
create_clock -name clk -period $::env(CLOCK_PERIOD) [get_ports clk]
set_input_delay  0.2 -clock clk [get_ports {rst_n iso}]
set_output_delay 0.2 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
