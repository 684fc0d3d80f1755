// Yosys's rising-edge flip-flop as a library scan flip-flop with its scan path held off.
module \$_DFF_P_ (
  input  wire D,
  input  wire C,
  output wire Q
);

  `SCAN_CELL _TECHMAP_REPLACE_ (
    .`CLOCK_PIN(C),
    .`DATA_PIN(D),
    .`SCAN_IN_PIN(1'b0),
    .`SCAN_ENABLE_PIN(`SCAN_ENABLE_OFF),
    .`OUTPUT_PIN(Q)
  );

endmodule
