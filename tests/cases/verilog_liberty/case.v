// Verilog models of the cells of Liberty library case_vl, written by
// flow/verilog.tcl from that Liberty: do not edit. Path delays and
// timing-check limits are the Liberty's at input transition 0.1000 ns
// and output load 0.0100 pF.

`timescale 1ns/1ps

`ifdef _udp_def_vulpes_dff_
`else
`define _udp_def_vulpes_dff_
primitive vulpes_dff (q, v, c, d, r, s);
	output q;
	reg q;
	input v, c, d, r, s;

	table
	//	v  c    d  r    s    : q : q+
		*  ?    ?  ?    ?    : ? : x;
		?  ?    ?  1    0    : ? : 0;
		?  ?    ?  0    1    : ? : 1;
		?  ?    ?  1    1    : ? : x;
		?  ?    ? (?0)  0    : ? : -;
		?  ?    ?  0   (?0)  : ? : -;
		?  ?    ? (?x)  0    : 0 : -;
		?  ?    ?  0   (?x)  : 1 : -;
		? (01)  0  0    0    : ? : 0;
		? (01)  1  0    0    : ? : 1;
		? (0x)  0  0    0    : 0 : -;
		? (0x)  1  0    0    : 1 : -;
		? (x1)  0  0    0    : 0 : -;
		? (x1)  1  0    0    : 1 : -;
		? (?0)  ?  0    0    : ? : -;
		? (1x)  ?  0    0    : ? : -;
		?  ?    *  ?    ?    : ? : -;
	endtable
endprimitive
`endif

`celldefine
module case_and (A, B, X);

	output X;
	input A, B;

	// Function
	and (X, A, B);

	// Timing
	specify
		(A +=> X) = (0.2000, 0.1000);
		(B +=> X) = (0.2200, 0.1200);
	endspecify
endmodule
`endcelldefine

`celldefine
module case_dff (D, CLK, Q);

	output Q;
	input D, CLK;
	reg notifier;
	wire delayed_D, delayed_CLK;

	// Function
	wire int_fwire_IQ, int_fwire_IQN;
	vulpes_dff (int_fwire_IQ, notifier, delayed_CLK, delayed_D, 1'b0, 1'b0);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q, int_fwire_IQ);

	// Timing
	specify
		(posedge CLK => (Q +: D)) = (0.4000, 0.3000);
		$setuphold (posedge CLK, posedge D, 0.0500, 0.0300, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0550, 0.0350, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.1500, 0, notifier);
		$width (negedge CLK, 0.1200, 0, notifier);
	endspecify
endmodule
`endcelldefine
