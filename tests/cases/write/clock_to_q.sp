* ulv_sdff_1 CLK-to-Q after a write by a clock pulse and a move of the pin that decides the new value
.lib {models} tt
.temp 25
.include {netlist}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15

Vsupply vpwr 0 1.8
Xdut clk d si se 0 0 vpwr vpwr q ulv_sdff_1
Cload q 0 {load}

* STIMULUS
* No initial condition: the first clock pulse writes the old value from whatever state the operating point finds.
Vclk clk 0 pwl({clock})
Vd d 0 pwl({d})
Vsi si 0 pwl({si})
Vse se 0 pwl({se})

.tran {step} {stop} 0 {step}
.meas tran delay trig v(clk) val=0.9 rise=2 targ v(q) val=0.9 {edge}=1
.meas tran transition trig v(q) val={trig} {edge}=1 targ v(q) val={targ} {edge}=1
.meas tran final find v(q) at={end}

.control
set num_threads=1
run
.endc
.end
