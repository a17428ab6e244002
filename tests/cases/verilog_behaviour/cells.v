// Modules for the gate cases of tests/verilog_behaviour.tcl: each one
// change from iso_1 or ff_1, judged against iso*.tsv or ff.tsv.

module iso_1 (A, ISO, X);
	output X;
	input A, ISO;
	not (n, ISO);
	and (X, A, n);
	specify
		(A +=> X) = (0.2, 0.2);
		(ISO -=> X) = (0.3, 0.2);
	endspecify
endmodule

module iso_flipped (A, ISO, X);
	output X;
	input A, ISO;
	not (n, ISO);
	and (X, A, n);
	specify
		(A +=> X) = (0.2, 0.2);
		(ISO +=> X) = (0.3, 0.2);
	endspecify
endmodule

module iso_no_polarity (A, ISO, X);
	output X;
	input A, ISO;
	not (n, ISO);
	and (X, A, n);
	specify
		(A => X) = (0.2, 0.2);
		(ISO -=> X) = (0.3, 0.2);
	endspecify
endmodule

module iso_path_missing (A, ISO, X);
	output X;
	input A, ISO;
	not (n, ISO);
	and (X, A, n);
	specify
		(A +=> X) = (0.2, 0.2);
	endspecify
endmodule

module ff_1 (D, DN, CLK, Q, QN);
	output Q, QN;
	input D, DN, CLK;
	reg notifier;
	specify
		(posedge CLK => (Q +: D)) = (0.6, 0.5);
		(posedge CLK => (QN -: D)) = (0.6, 0.5);
		$setuphold (posedge CLK, posedge D, -0.1, 0.2, notifier);
	endspecify
endmodule

module ff_negedge (D, DN, CLK, Q, QN);
	output Q, QN;
	input D, DN, CLK;
	reg notifier;
	specify
		(negedge CLK => (Q +: D)) = (0.6, 0.5);
		(negedge CLK => (QN -: D)) = (0.6, 0.5);
		$setuphold (posedge CLK, posedge D, -0.1, 0.2, notifier);
	endspecify
endmodule

module ff_data_inverse (D, DN, CLK, Q, QN);
	output Q, QN;
	input D, DN, CLK;
	reg notifier;
	specify
		(posedge CLK => (Q -: D)) = (0.6, 0.5);
		(posedge CLK => (QN -: D)) = (0.6, 0.5);
		$setuphold (posedge CLK, posedge D, -0.1, 0.2, notifier);
	endspecify
endmodule

module ff_setuphold_negedge (D, DN, CLK, Q, QN);
	output Q, QN;
	input D, DN, CLK;
	reg notifier;
	specify
		(posedge CLK => (Q +: D)) = (0.6, 0.5);
		(posedge CLK => (QN -: D)) = (0.6, 0.5);
		$setuphold (negedge CLK, posedge D, -0.1, 0.2, notifier);
	endspecify
endmodule
