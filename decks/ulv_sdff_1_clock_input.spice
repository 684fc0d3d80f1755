.subckt ulv_sdff_1_clock_input CLK VGND VNB VPB VPWR

* LOCAL CLOCK PHASES, AS IN ULV_SDFF_1
Xclkn_p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xclkn_n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkp_p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xclkp_n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PASS-GATE AND KEEPER GATES
* With D, SI and SE tied low, every node that a clocked device of ulv_sdff_1 joins sits at VPWR, so
* each one keeps its gate, width and body and has both channel ends there.
Xmpg_n VPWR clkn VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmpg_p VPWR clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmkp_n VPWR clkp VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmkp_p VPWR clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xspg_n VPWR clkp VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xspg_p VPWR clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xskp_n VPWR clkn VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xskp_p VPWR clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
