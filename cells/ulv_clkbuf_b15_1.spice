.subckt ulv_clkbuf_b15_1 A VGND VNB VPB VPWR X

* FIRST STAGE
Xa_p xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xa_n xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT STAGE
Xx_p X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xx_n X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
