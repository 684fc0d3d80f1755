// Planted input of the mapping gate: a register on the global clock, which dfflegalize passes through unmapped.
module global_clock (
  input  wire d,
  output reg  q
);

  always @($global_clock)
    q <= d;

endmodule
