// vulpes-shift: Verilog models of the library's cells, in the style of the
// kit's sg13g2_stdcell.v. Path delays and timing-check limits are
// placeholders (0.0): the SDF written from the Liberty gives the numbers.

`timescale 1ns/10ps

// Decision of a sense amplifier on digital inputs: 1 when INP is high and
// INN low, 0 for the reverse, X when the two are equal (no differential
// input: a real sense amplifier resolves that either way).
`ifdef _udp_def_vulpes_sa_sign_
`else
`define _udp_def_vulpes_sa_sign_
primitive vulpes_sa_sign (d, inp, inn);
	output d;
	input inp, inn;

	table
		1 0 : 1;
		0 1 : 0;
		0 0 : x;
		1 1 : x;
	endtable
endprimitive
`endif

// Positive-edge register; any change of the notifier v (a timing-check
// violation) makes the state X.
`ifdef _udp_def_vulpes_dff_
`else
`define _udp_def_vulpes_dff_
primitive vulpes_dff (q, v, clk, d);
	output q;
	reg q;
	input v, clk, d;

	table
		*  ?    ? : ? : x;
		? (01)  0 : ? : 0;
		? (01)  1 : ? : 1;
		? (x1)  0 : ? : 0;
		? (x1)  1 : ? : 1;
		? (0x)  0 : 0 : 0;
		? (0x)  1 : 1 : 1;
		? (?0)  ? : ? : -;
		? (1x)  ? : ? : -;
		?  ?    * : ? : -;
	endtable
endprimitive
`endif

// type: dtsaff
`celldefine
//*****************************************************************
//   technology       : SG13G2
//   module name      : dtsaff_1
//   cell_description : Double-tail sense-amplifier flip-flop: Q takes
//                      sign(INP-INN) at the rising edge of CLK, QN = !Q.
//*****************************************************************

module dtsaff_1 (INP, INN, CLK, Q, QN);

	output Q, QN;
	input INP, INN, CLK;
	reg notifier;
	wire delayed_INP, delayed_INN, delayed_CLK;

	// Function
	wire int_fwire_D, int_fwire_IQ;

	vulpes_sa_sign (int_fwire_D, delayed_INP, delayed_INN);
	vulpes_dff (int_fwire_IQ, notifier, delayed_CLK, int_fwire_D);
	buf (Q, int_fwire_IQ);
	not (QN, int_fwire_IQ);

	// Timing

	specify
		(posedge CLK => (Q : INP)) = (0.0,0.0);
		(posedge CLK => (QN : INN)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge INP, 0.0, 0.0, notifier,,, delayed_CLK, delayed_INP);
		$setuphold (posedge CLK, negedge INP, 0.0, 0.0, notifier,,, delayed_CLK, delayed_INP);
		$setuphold (posedge CLK, posedge INN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_INN);
		$setuphold (posedge CLK, negedge INN, 0.0, 0.0, notifier,,, delayed_CLK, delayed_INN);
	endspecify

endmodule
`endcelldefine
