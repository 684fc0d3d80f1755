* small-signal input capacitance of one pin
.lib {models} tt
.temp 25
.include {netlist}
.options klu reltol=1e-3

Vsupply vpwr 0 1.8
Xdut clk d si se 0 0 vpwr vpwr q ulv_sdff_1
Vclk clk 0 {clk}
Vd d 0 dc 0.9 ac 1
Vsi si 0 0
Vse se 0 0
Cload q 0 0.5f

.control
set numdgt=12
ac lin 1 1e6 1e6
let capacitance = -imag(i(vd)) / (2 * pi * 1e6)
print capacitance
.endc
.end
