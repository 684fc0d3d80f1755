// Four registers of eight bits on one clock, written while write_enable is high and read without a clock.
module register_bank (
  input  wire       clk,
  input  wire       write_enable,
  input  wire [1:0] write_address,
  input  wire [7:0] write_data,
  input  wire [1:0] read_address,
  output wire [7:0] read_data
);

  reg [7:0] words [0:3];

  always @(posedge clk)
    if (write_enable)
      words[write_address] <= write_data;

  assign read_data = words[read_address];

endmodule
