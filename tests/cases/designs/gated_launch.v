module gated_launch (clk, enable, d, q);
  input clk;
  input enable;
  input d;
  output q;
  wire gated, launched, n1;

  sky130_fd_sc_hd__dlclkp_2 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
  sky130_fd_sc_hd__dfxtp_1 launch (.CLK(gated), .D(d), .Q(launched));
  sky130_fd_sc_hd__inv_1 inv1 (.A(launched), .Y(n1));
  sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clk), .D(n1), .Q(q));
endmodule
