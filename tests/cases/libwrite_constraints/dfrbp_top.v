// One sg13g2_dfrbp_1 between ports, for the OpenSTA checks of the written constraint
// tables (tests/test_libwrite_constraints.py).
module top (D, CLK, RESET_B, Q, Q_N);
  input D, CLK, RESET_B;
  output Q, Q_N;
  sg13g2_dfrbp_1 ff (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q), .Q_N(Q_N));
endmodule
