module flop_latch_flop (clk, d, q);
  input clk;
  input d;
  output q;
  wire launched, n1, held;

  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clk), .D(d), .Q(launched));
  sky130_fd_sc_hd__inv_1 inv1 (.A(launched), .Y(n1));
  sky130_fd_sc_hd__dlxtp_1 latch (.GATE(clk), .D(n1), .Q(held));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(held), .Q(q));
endmodule
