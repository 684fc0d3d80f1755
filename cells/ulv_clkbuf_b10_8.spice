.subckt ulv_clkbuf_b10_8 A VGND VNB VPB VPWR X

* FIRST STAGE
Xa_p xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xa_n xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* OUTPUT STAGE, FOUR FINGERS
Xx_p0 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xx_n0 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xx_p1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xx_n1 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xx_p2 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xx_n2 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xx_p3 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xx_n3 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

.ends
