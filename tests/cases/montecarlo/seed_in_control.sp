* montecarlo ulv_clkbuf_b15_1, 2 instances at section tt_mm, seed set in the control block
Vsupply vpwr 0 dc 1.8
.control
setseed 1000
tran 1p 1n
.endc
.end
