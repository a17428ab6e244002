// Spine block: an 8-bit counter of shipped sg13g2 cells whose bits are
// sampled by dtsaff_1 sense-amplifier flip-flops, each fed the bit on INP
// and its inverse on INN. dtsaff_1 is a dont_use cell: only these RTL
// instances place it.
module spine (
  input        clk,
  input        rst_n,
  output [7:0] q
);
  reg [7:0] cnt;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) cnt <= 8'd0;
    else        cnt <= cnt + 8'd1;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : sa
      dtsaff_1 u_sa (
        .INP(cnt[i]),
        .INN(~cnt[i]),
        .CLK(clk),
        .Q  (q[i]),
        .QN ()
      );
    end
  endgenerate
endmodule
