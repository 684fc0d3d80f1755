// One timed path of ours: a clock tree of drive-8 buffers into two scan flip-flops and four drive-1 buffers between them.
module timed_path (clk, din);
  input clk;
  input din;

  wire clk_root, clk_launch_2, clk_launch, clk_capture;
  wire q_launch, d_1, d_2, d_3, d_capture, q_capture;

  ulv_clkbuf_b15_8 clock_root (.A(clk), .X(clk_root));
  ulv_clkbuf_b15_8 clock_launch_2 (.A(clk_root), .X(clk_launch_2));
  ulv_clkbuf_b15_8 clock_launch_3 (.A(clk_launch_2), .X(clk_launch));
  ulv_clkbuf_b15_8 clock_capture_2 (.A(clk_root), .X(clk_capture));

  ulv_sdff_1 launch (.CLK(clk_launch), .D(din), .SI(1'b0), .SE(1'b0), .Q(q_launch));

  ulv_clkbuf_b15_1 data_1 (.A(q_launch), .X(d_1));
  ulv_clkbuf_b15_1 data_2 (.A(d_1), .X(d_2));
  ulv_clkbuf_b15_1 data_3 (.A(d_2), .X(d_3));
  ulv_clkbuf_b15_1 data_4 (.A(d_3), .X(d_capture));

  ulv_sdff_1 capture (.CLK(clk_capture), .D(d_capture), .SI(1'b0), .SE(1'b0), .Q(q_capture));
endmodule
