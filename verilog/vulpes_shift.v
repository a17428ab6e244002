// Verilog models of the cells of Liberty library vulpes_shift_typ_1p20V_25C, written by
// flow/verilog.tcl from that Liberty: do not edit. Path delays and
// timing-check limits are the Liberty's at input transition 0.1740 ns
// and output load 0.0234 pF.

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
module dtsaff_1 (INP, INN, CLK, Q, QN);

	output Q, QN;
	input INP, INN, CLK;
	reg notifier;
	wire delayed_INP, delayed_INN, delayed_CLK;

	// Function
	wire int_fwire_IQ, int_fwire_IQN;
	vulpes_dff (int_fwire_IQ, notifier, delayed_CLK, delayed_INP, 1'b0, 1'b0);
	not (int_fwire_IQN, int_fwire_IQ);
	buf (Q, int_fwire_IQ);
	buf (QN, int_fwire_IQN);

	// Timing
	specify
		(posedge CLK => (Q +: INP)) = (0.6261, 0.4634);
		(posedge CLK => (QN -: INP)) = (0.6234, 0.4543);
		$setuphold (posedge CLK, posedge INP, -0.0919, 0.2181, notifier,,, delayed_CLK, delayed_INP);
		$setuphold (posedge CLK, negedge INP, -0.1035, 0.2265, notifier,,, delayed_CLK, delayed_INP);
		$setuphold (posedge CLK, posedge INN, -0.0950, 0.2184, notifier,,, delayed_CLK, delayed_INN);
		$setuphold (posedge CLK, negedge INN, -0.1004, 0.2261, notifier,,, delayed_CLK, delayed_INN);
		$width (posedge CLK, 0.2412, 0, notifier);
		$width (negedge CLK, 0.1736, 0, notifier);
	endspecify
endmodule
`endcelldefine

`celldefine
module isolo_1 (A, ISO, X);

	output X;
	input A, ISO;

	// Function
	wire int_fwire_0;
	not (int_fwire_0, ISO);
	and (X, A, int_fwire_0);

	// Timing
	specify
		(A +=> X) = (0.1987, 0.1775);
		(ISO -=> X) = (0.2839, 0.2363);
	endspecify
endmodule
`endcelldefine
