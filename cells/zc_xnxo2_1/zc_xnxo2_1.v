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
		// typ_1p20V_25C tables at input transition 0.0966 ns and load 0.0234 pF
		if (B == 1'b0) (A => X) = (0.1724, 0.1984);
		if (B == 1'b1) (A => X) = (0.1724, 0.1984);
		if (A == 1'b0) (B => X) = (0.1771, 0.2144);
		if (A == 1'b1) (B => X) = (0.1771, 0.2144);
		if (B == 1'b0) (A => XN) = (0.2471, 0.1554);
		if (B == 1'b1) (A => XN) = (0.2471, 0.1554);
		if (A == 1'b0) (B => XN) = (0.2719, 0.1582);
		if (A == 1'b1) (B => XN) = (0.2719, 0.1582);
	endspecify

endmodule
`endcelldefine
