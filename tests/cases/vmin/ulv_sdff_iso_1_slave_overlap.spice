.subckt ulv_sdff_iso_1_slave_overlap CLK D SI SE VGND VNB VPB VPWR Q

* LOCAL CLOCK PHASES
Xclkn_p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xclkn_n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclkp_p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xclkp_n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SCAN SELECT
Xseb_p seb SE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xseb_n seb SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* INVERTING SCAN MUX
Xmuxd_pe muxd_p SE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxd_p mx D muxd_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxd_n mx D muxd_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmuxd_ne muxd_n seb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmuxs_pe muxs_p seb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxs_p mx SI muxs_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xmuxs_n mx SI muxs_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmuxs_ne muxs_n SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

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

* SLAVE CLOCK PHASES
* Four long-channel inverters delay the slave's phases behind the master's, so at the falling edge the slave
* closes well after the master opens and both latches are transparent together.
Xsd1_p sd1 clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xsd1_n sd1 clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xsd2_p sd2 sd1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xsd2_n sd2 sd1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xsd3_p sd3 sd2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xsd3_n sd3 sd2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xsd4_p clkn_s sd3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
Xsd4_n clkn_s sd3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xsd5_p clkp_s clkn_s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsd5_n clkp_s clkn_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SLAVE PASS-GATE
Xspg_n s1 clkp_s m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xspg_p s1 clkn_s m3 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* SLAVE LATCH
Xs2_p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xs2_n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsfb_p sfb s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsfb_n sfb s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xskp_n s1 clkn_s sfb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xskp_p s1 clkp_s sfb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* OUTPUT
* The isolating inverter flips the slave's polarity, so Q is taken from s2 to stay non-inverting.
Xq_p Q s2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xq_n Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
