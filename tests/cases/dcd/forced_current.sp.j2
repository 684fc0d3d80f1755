* on currents forced back into the devices
.lib {{ models }} {{ process }}
.temp {{ temp }}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage

* FORCED CURRENTS
* Each source drives the current the devices deck found into its device, wired as there, so the node
* must come back to the supply that deck applied.
In 0 dn {{ nmos|spice }}
Xn dn dn 0 0 sky130_fd_pr__nfet_01v8 w={{ width|spice }} l={{ length|spice }}
Ip 0 sp {{ pmos|spice }}
Xp 0 0 sp sp sky130_fd_pr__pfet_01v8 w={{ width|spice }} l={{ length|spice }}

.control
set num_threads=1
set numdgt=12
op
let nmos_node = v(dn)
let pmos_node = v(sp)
print nmos_node
print pmos_node
.endc
.end
