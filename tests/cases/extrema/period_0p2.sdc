# the extrema cases of block/sta_facts.tcl: a 0.2 ns clock, setup slack
# (negative) below hold slack
create_clock -name clk -period 0.2 [get_ports clk]
