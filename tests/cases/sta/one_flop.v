module top (clk, d, rst_n, q);
  input clk;
  input d;
  input rst_n;
  output q;
  sg13g2_dfrbp_1 ff (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
