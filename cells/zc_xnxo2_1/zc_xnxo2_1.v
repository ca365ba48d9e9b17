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

endmodule
`endcelldefine
