// Planted input of the mapping gate: a register clocked through a kit AND gate instead of a clock buffer of ours.
module gated_clock (
  input  wire clk,
  input  wire enable,
  input  wire d,
  output reg  q
);

  wire gated = clk & enable;

  always @(posedge gated)
    q <= d;

endmodule
