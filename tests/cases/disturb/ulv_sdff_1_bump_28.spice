.include ../../../cells/ulv_sdff_1.spice

.subckt ulv_sdff_1_bump_28 CLK D SI SE VGND VNB VPB VPWR Q
Xcore CLK D SI SE VGND VNB VPB VPWR q_int ulv_sdff_1

* LOAD
* The source below hides the deck's load from the cell, so q_int carries the 5 fF that the test searches at.
Cint q_int VGND 5f

* BUMP
* Two copies of CLK, delayed by matched lines, 440 and 520 ps after the clock. Their difference rises to 1 for
* any clock ramp up to 80 ps, after Q of the cell has settled at 47.2 ps slews and before the window closes.
Tearly CLK VGND early VGND z0=50 td=440p
Rearly early VGND 50
Tlate CLK VGND late VGND z0=50 td=520p
Rlate late VGND 50

* OUTPUT
* The pull is zero at mid-rail, so Q crosses 50% when q_int does.
Bq Q VGND v = v(q_int) + (v(VPWR) / 2 - v(q_int)) * 2 * 0.28 * (v(early) - v(late)) / v(VPWR)
.ends
