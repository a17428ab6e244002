# the extrema cases of block/sta_facts.tcl: a 10 ns clock, setup slack
# well above hold slack
create_clock -name clk -period 10 [get_ports clk]
