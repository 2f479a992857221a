module johnson (
  input clk,
  output [3:0] count
);
  reg [3:0] state;

  always @(posedge clk)
    state <= {state[2:0], ~state[3]};

  assign count = state;
endmodule
