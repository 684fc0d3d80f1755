.subckt ulv_sdff_iso_1_weak_mux CLK D SI SE VGND VNB VPB VPWR Q

* LOCAL CLOCK PHASES
Xclkn_p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xclkn_n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkp_p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xclkp_n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SCAN SELECT
Xseb_p seb SE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xseb_n seb SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* INVERTING SCAN MUX
* Long channels weaken the D branch's nMOS, and a pMOS with its gate at ground leaks into the SI
* branch's enable node, so with SE and SI low the SI branch pulls mx up against a D of 1.
Xmuxd_pe muxd_p SE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxd_p mx D muxd_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxd_n mx D muxd_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.4
Xmuxd_ne muxd_n seb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.4
Xmuxs_pe muxs_p seb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxs_p mx SI muxs_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxs_n mx SI muxs_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmuxs_ne muxs_n SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xleak_p muxs_p VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* MASTER PASS-GATE
Xmpg_n m1 clkn mx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmpg_p m1 clkp mx VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* MASTER LATCH
Xm2_p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xm2_n m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmfb_p mfb m2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmfb_n mfb m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmkp_n m1 clkp mfb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmkp_p m1 clkn mfb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ISOLATING INVERTER
Xiso_p m3 m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xiso_n m3 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SLAVE PASS-GATE
Xspg_n s1 clkp m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xspg_p s1 clkn m3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SLAVE LATCH
Xs2_p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xs2_n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsfb_p sfb s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsfb_n sfb s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xskp_n s1 clkn sfb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xskp_p s1 clkp sfb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUT
* The isolating inverter flips the slave's polarity, so Q is taken from s2 to stay non-inverting.
Xq_p Q s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xq_n Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
