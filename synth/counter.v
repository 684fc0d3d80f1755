// Four-bit counter that advances on each rising clock edge while enable is high.
module counter (
  input  wire       clk,
  input  wire       enable,
  output reg  [3:0] count
);

  always @(posedge clk)
    if (enable)
      count <= count + 4'd1;

endmodule
