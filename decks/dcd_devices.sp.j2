* {{ title }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage

* ON CURRENTS
* Each device has its gate and drain at its own rail's opposite, so it carries the current that starts a
* buffer stage's edge.
Vdn dn 0 {{ vdd|spice }}
Xn dn dn 0 0 sky130_fd_pr__nfet_01v8 w={{ width|spice }} l={{ length|spice }}
Vsp sp 0 {{ vdd|spice }}
Xp 0 0 sp sp sky130_fd_pr__pfet_01v8 w={{ width|spice }} l={{ length|spice }}

.control
set num_threads=1
set numdgt=12
compose supplies values {{ supplies|vector }}
let k = 0
while k < {{ supplies|length }}
  let vdd = supplies[k]
  alter @vdn[dc] = vdd
  alter @vsp[dc] = vdd
  op
  let nmos_current_$&k = abs(i(vdn))
  let pmos_current_$&k = abs(i(vsp))
  print nmos_current_$&k
  print pmos_current_$&k
  destroy all
  let k = k + 1
end
.endc
.end
