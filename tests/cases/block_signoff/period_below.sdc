current_design spine
create_clock -name clk -period 4.9900 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {iso}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[0]}]
set_load -pin_load 0.0100 [get_ports {q[0]}]
set_input_transition 0.1000 [get_ports {clk}]
set_input_transition 0.1000 [get_ports {iso}]
set_input_transition 0.1000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
