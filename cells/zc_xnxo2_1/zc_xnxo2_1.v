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
		if (B == 1'b0) (A => X) = (0.1263, 0.1428);
		if (B == 1'b1) (A => X) = (0.1263, 0.1428);
		if (A == 1'b0) (B => X) = (0.1330, 0.1590);
		if (A == 1'b1) (B => X) = (0.1330, 0.1590);
		if (B == 1'b0) (A => XN) = (0.1731, 0.1163);
		if (B == 1'b1) (A => XN) = (0.1731, 0.1163);
		if (A == 1'b0) (B => XN) = (0.1979, 0.1225);
		if (A == 1'b1) (B => XN) = (0.1979, 0.1225);
	endspecify

endmodule
`endcelldefine
