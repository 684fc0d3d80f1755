* montecarlo ulv_clkbuf_b15_1, 2 instances at section tt_mm, seed 1000, stepped by alterparam
.options seed=1000
Vsupply vpwr 0 dc 1.8
.control
alter vsupply dc = 0.9
reset
tran 1p 1n
.endc
.end
