// One ulv_sdff_1 whose D, SI and SE are ports, so that a script can hold the side pins constant.
module top (CLK, D, SI, SE, Q);
  input CLK, D, SI, SE;
  output Q;
  ulv_sdff_1 flop (.CLK(CLK), .D(D), .SI(SI), .SE(SE), .Q(Q));
endmodule
