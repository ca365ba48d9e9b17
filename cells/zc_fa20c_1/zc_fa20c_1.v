// =============================================================================
// zc_fa20c_1.v  full adder with complemented carry, functional model
// =============================================================================

`timescale 1ns/1ps
`celldefine
module zc_fa20c_1 (A, B, CIN_N, S, COUT_N);

	input A, B, CIN_N;
	output S, COUT_N;

	assign S = ~(A ^ B ^ CIN_N);
	assign COUT_N = ~((A & B) | ((A ^ B) & ~CIN_N));

	specify
		// typ_1p20V_25C tables at input transition 0.0966 ns and load 0.00346 pF
		if (B == 1'b0 && CIN_N == 1'b0) (A => S) = (0.1964, 0.1531);
		if (B == 1'b0 && CIN_N == 1'b1) (A => S) = (0.1964, 0.1531);
		if (B == 1'b1 && CIN_N == 1'b0) (A => S) = (0.1964, 0.1531);
		if (B == 1'b1 && CIN_N == 1'b1) (A => S) = (0.1964, 0.1531);
		if (A == 1'b0 && CIN_N == 1'b0) (B => S) = (0.1983, 0.1683);
		if (A == 1'b0 && CIN_N == 1'b1) (B => S) = (0.1983, 0.1683);
		if (A == 1'b1 && CIN_N == 1'b0) (B => S) = (0.1983, 0.1683);
		if (A == 1'b1 && CIN_N == 1'b1) (B => S) = (0.1983, 0.1683);
		if (A == 1'b0 && B == 1'b0) (CIN_N => S) = (0.1105, 0.0959);
		if (A == 1'b0 && B == 1'b1) (CIN_N => S) = (0.1105, 0.0959);
		if (A == 1'b1 && B == 1'b0) (CIN_N => S) = (0.1105, 0.0959);
		if (A == 1'b1 && B == 1'b1) (CIN_N => S) = (0.1105, 0.0959);
		if (B == 1'b0 && CIN_N == 1'b0) (A => COUT_N) = (0.1000, 0.1054);
		if (B == 1'b1 && CIN_N == 1'b1) (A => COUT_N) = (0.1000, 0.1054);
		if (A == 1'b0 && CIN_N == 1'b0) (B => COUT_N) = (0.1211, 0.1179);
		if (A == 1'b1 && CIN_N == 1'b1) (B => COUT_N) = (0.1211, 0.1179);
		if (A == 1'b0 && B == 1'b1) (CIN_N => COUT_N) = (0.0418, 0.0453);
		if (A == 1'b1 && B == 1'b0) (CIN_N => COUT_N) = (0.0418, 0.0453);
	endspecify

endmodule
`endcelldefine
