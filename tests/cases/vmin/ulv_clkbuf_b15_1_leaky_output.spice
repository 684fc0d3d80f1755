.subckt ulv_clkbuf_b15_1_leaky_output A VGND VNB VPB VPWR X

* FIRST STAGE
Xa_p xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xa_n xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT STAGE
Xx_p X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xx_n X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* A pMOS with its gate on X leaks from VPWR into X, and leaks hardest while X is low.
Xleak_p X X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.ends
