// =============================================================================
// benches/carry_chain.v  carry chain of the chain bench, for OpenSTA
// =============================================================================

// Instances, cells and nets follow benches/carry_chain.sp in the same order,
// and tests/test_carry_chain.py holds the two netlists to each other.

module carry_chain (in, c5);
  input  in;
  output c5;

  wire cin_n, cout0, c0, c1, c2, c3, c4, cout1;
  wire s0, s1, s2, s3;
  wire q0, q1, q2, q3;

  // -- Driver ------------------------------------------------------------------

  sg13g2_inv_1 drive (.Y(cin_n), .A(in));

  // -- Chain -------------------------------------------------------------------

  zc_cinv_2 repeater0 (.CIN_N(cin_n), .COUT(cout0), .COUT_N(c0));

  zc_fa20c_1 bit0 (.A(1'b1), .B(1'b0), .CIN_N(c0), .S(s0), .COUT_N(c1));
  sg13g2_dfrbpq_1 flop0 (.Q(q0), .CLK(1'b0), .D(s0), .RESET_B(1'b1));

  zc_fa20c_1 bit1 (.A(1'b1), .B(1'b0), .CIN_N(c1), .S(s1), .COUT_N(c2));
  sg13g2_dfrbpq_1 flop1 (.Q(q1), .CLK(1'b0), .D(s1), .RESET_B(1'b1));

  zc_fa20c_1 bit2 (.A(1'b1), .B(1'b0), .CIN_N(c2), .S(s2), .COUT_N(c3));
  sg13g2_dfrbpq_1 flop2 (.Q(q2), .CLK(1'b0), .D(s2), .RESET_B(1'b1));

  zc_fa20c_1 bit3 (.A(1'b1), .B(1'b0), .CIN_N(c3), .S(s3), .COUT_N(c4));
  sg13g2_dfrbpq_1 flop3 (.Q(q3), .CLK(1'b0), .D(s3), .RESET_B(1'b1));

  zc_cinv_2 repeater1 (.CIN_N(c4), .COUT(cout1), .COUT_N(c5));
endmodule
