// =============================================================================
// zc_xnxo2_1.v  dual-output XOR/XNOR, functional model
// =============================================================================

`timescale 1ns/1ps
`celldefine
module zc_xnxo2_1 (A, B, X, XN);

	input A, B;
	output X, XN;

	xor (X, A, B);
	xnor (XN, A, B);

	specify
		// typ_1p20V_25C tables at input transition 0.0966 ns and load 0.0141 pF
		if (B == 1'b0) (A => X) = (0.1262, 0.1427);
		if (B == 1'b1) (A => X) = (0.1262, 0.1427);
		if (A == 1'b0) (B => X) = (0.1321, 0.1588);
		if (A == 1'b1) (B => X) = (0.1321, 0.1588);
		if (B == 1'b0) (A => XN) = (0.1732, 0.1162);
		if (B == 1'b1) (A => XN) = (0.1732, 0.1162);
		if (A == 1'b0) (B => XN) = (0.1979, 0.1201);
		if (A == 1'b1) (B => XN) = (0.1979, 0.1201);
	endspecify

endmodule
`endcelldefine
