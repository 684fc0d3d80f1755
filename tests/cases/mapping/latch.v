// Planted input of the mapping gate: a transparent latch, which no flip-flop library holds.
module latch (
  input  wire gate,
  input  wire d,
  output reg  q
);

  always @*
    if (gate)
      q = d;

endmodule
