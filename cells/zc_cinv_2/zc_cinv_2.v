// =============================================================================
// zc_cinv_2.v  carry inverter and repeater, functional model
// =============================================================================

`timescale 1ns/1ps
`celldefine
module zc_cinv_2 (CIN_N, COUT, COUT_N);

	input CIN_N;
	output COUT, COUT_N;

	not (COUT, CIN_N);
	buf (COUT_N, CIN_N);

	specify
		// typ_1p20V_25C tables at input transition 0.0966 ns and load 0.0257 pF
		(CIN_N => COUT) = (0.0851, 0.0788);
		(CIN_N => COUT_N) = (0.1165, 0.1179);
	endspecify

endmodule
`endcelldefine
