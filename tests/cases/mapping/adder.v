// Planted input of the mapping gate: logic without any flip-flop, so no flip-flop library contributes a cell.
module adder (
  input  wire [3:0] a,
  input  wire [3:0] b,
  output wire [4:0] sum
);

  assign sum = a + b;

endmodule
