module flop_inv3_flop (clk, d, q);
  input clk;
  input d;
  output q;
  wire launched, n1, n2, n3;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launched));
  sky130_fd_sc_hd__inv_1 inv1 (.A(launched), .Y(n1));
  sky130_fd_sc_hd__inv_1 inv2 (.A(n1), .Y(n2));
  sky130_fd_sc_hd__inv_1 inv3 (.A(n2), .Y(n3));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(n3), .Q(q));
endmodule
