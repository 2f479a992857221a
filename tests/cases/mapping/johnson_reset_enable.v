module johnson_reset_enable (
  input clk,
  input reset_b,
  input load,
  input [3:0] data,
  output [3:0] count,
  output [3:0] held
);
  reg [3:0] state;
  reg [3:0] kept;

  always @(posedge clk or negedge reset_b)
    if (!reset_b)
      state <= 4'b0000;
    else
      state <= {state[2:0], ~state[3]};

  always @(posedge clk)
    if (load)
      kept <= data;

  assign count = state;
  assign held = kept;
endmodule
