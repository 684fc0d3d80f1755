// Planted input of the mapping gate: a flip-flop with an asynchronous reset, which no library cell has.
module async_reset (
  input  wire clk,
  input  wire reset_n,
  input  wire d,
  output reg  q
);

  always @(posedge clk or negedge reset_n)
    if (!reset_n)
      q <= 1'b0;
    else
      q <= d;

endmodule
