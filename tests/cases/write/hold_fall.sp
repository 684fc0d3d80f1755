* ulv_sdff_1 hold with D falling, SI and SE low, after a write by a clock pulse
.lib {models} tt
.temp 25
.include {netlist}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

Vsupply vpwr 0 1.8
Xdut clk d 0 0 0 0 vpwr vpwr q ulv_sdff_1
Cload q 0 {load}

* STIMULUS
* No initial condition: the first clock pulse writes 0 from whatever state the operating point finds.
Vclk clk 0 pwl({clock})
Vd d 0 pwl({data})

.tran {step} {stop} 0 {step}
.meas tran capture when v(clk)=0.9 rise=2
.meas tran crossing when v(q)=0.9 cross=last
.meas tran final find v(q) at={end}

.control
set num_threads=1
run
wrdata q.txt v(q)
.endc
.end
