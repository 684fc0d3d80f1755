.subckt ulv_clkbuf_b15_1_skewed A VGND VNB VPB VPWR X

* FIRST STAGE
* Long channels on the first stage's nMOS and the output's pMOS both slow the rising edge of X alone.
Xa_p xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
Xa_n xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5

* OUTPUT STAGE
Xx_p X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=1.5
Xx_n X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.ends
