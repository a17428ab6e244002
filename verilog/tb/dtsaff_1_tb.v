// Testbench for the dtsaff_1 model: random differential data, equal inputs,
// hold between edges, and the notifier (setup violation) making the state X.
// Prints one "FAIL:" line per miss and "tb: N checks, N failures" at the end.
//
// Icarus does not run timing checks ($setuphold is compiled, never fires),
// so for the violation case this bench makes the timing violation and then
// plays the checker's part: it toggles the model's notifier as $setuphold
// would, and requires Q and QN to go X.
`timescale 1ns/10ps
module dtsaff_1_tb;
	reg INP, INN, CLK;
	wire Q, QN;
	integer seed = 2, checks = 0, failures = 0, i;
	reg b;

	dtsaff_1 dut (.INP(INP), .INN(INN), .CLK(CLK), .Q(Q), .QN(QN));

	task expect(input q, input qn, input [8*40-1:0] what);
		begin
			checks = checks + 1;
			if (Q !== q || QN !== qn) begin
				failures = failures + 1;
				$display("FAIL: %0s at %0t: Q=%b QN=%b, want %b %b", what, $time, Q, QN, q, qn);
			end
		end
	endtask

	// one 2 ns clock cycle: inputs set while CLK is low, sampled at the rise
	task cycle(input inp, input inn);
		begin
			INP = inp; INN = inn;
			#0.5 CLK = 1;
			#0.5;
		end
	endtask

	initial begin
		CLK = 0; INP = 0; INN = 1;
		#1;
		for (i = 0; i < 200; i = i + 1) begin
			b = $random(seed);
			cycle(b, !b);
			expect(b, !b, "sampled sign(INP-INN)");
			// inputs move while CLK is high and low: no edge, Q holds
			INP = !b; INN = b;
			#0.5 expect(b, !b, "hold while CLK high");
			CLK = 0;
			#0.5 expect(b, !b, "hold while CLK low");
		end

		// equal inputs: no differential signal, the decision is unknown
		cycle(0, 0); expect(1'bx, 1'bx, "INP == INN == 0");
		CLK = 0; #0.5 cycle(1, 0); expect(1, 0, "recovery after equal inputs");
		CLK = 0; #0.5 cycle(1, 1); expect(1'bx, 1'bx, "INP == INN == 1");
		CLK = 0; #0.5 cycle(0, 1); expect(0, 1, "recovery after equal inputs");

		// setup violation: INP/INN flip 10 ps before the edge
		CLK = 0; #0.5 cycle(1, 0); expect(1, 0, "before the violation");
		CLK = 0; INP = 1; INN = 0;
		#0.49 INP = 0; INN = 1;
		#0.01 CLK = 1;
		dut.notifier = (dut.notifier === 1'b1) ? 1'b0 : 1'b1; // the checker's toggle
		#0.5 expect(1'bx, 1'bx, "setup violation (notifier)");
		CLK = 0; #0.5 cycle(1, 0); expect(1, 0, "recovery after the violation");

		$display("tb: %0d checks, %0d failures", checks, failures);
		$finish;
	end
endmodule
