// Two kit flip-flops, the first's Q into the second's D, for the
// extrema cases of block/sta_facts.tcl.
module two_flops (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire n1;
  sg13g2_dfrbp_1 r1 (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(n1), .Q_N());
  sg13g2_dfrbp_1 r2 (.CLK(clk), .RESET_B(rst_n), .D(n1), .Q(q), .Q_N());
endmodule
