// Spine block: an 8-bit counter of shipped sg13g2 cells; each bit passes
// an isolo_1 isolation cell (ISO from a port clamps it to 0) and is
// sampled by a dtsaff_1 sense-amplifier flip-flop, fed the bit on INP and
// its inverse on INN. The project cells are dont_use: only these RTL
// instances place them.
module spine (
  input        clk,
  input        rst_n,
  input        iso,
  output [7:0] q
);
  reg [7:0] cnt;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) cnt <= 8'd0;
    else        cnt <= cnt + 8'd1;

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : g_bit
      wire x;
      isolo_1 u_iso (
        .A  (cnt[i]),
        .ISO(iso),
        .X  (x)
      );
      dtsaff_1 u_sa (
        .INP(x),
        .INN(~x),
        .CLK(clk),
        .Q  (q[i]),
        .QN ()
      );
    end
  endgenerate
endmodule
