// Scan flip-flop, pass-gate master-slave form.
`timescale 1ns / 1ps
`default_nettype none

module ulv_sdff_1 (CLK, D, SI, SE, Q);
  input CLK;
  input D;
  input SI;
  input SE;
  output reg Q;

  always @(posedge CLK)
    Q <= SE ? SI : D;
endmodule

`default_nettype wire
