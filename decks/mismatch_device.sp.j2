* {{ title }}
.lib {{ models }} {{ section }}
.temp {{ temp }}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage
{% if seed is not none %}
* The mismatch draws are made when the netlist is parsed, so the seed must be an option of the netlist.
.options seed={{ seed }}
{% endif %}

* BIAS
* Each nMOS sees gate and drain at bias over its grounded source, each pMOS gate and drain at ground under its
* source at bias, and each drain has a source of its own that reads its current.
Vbias bias 0 dc {{ bias|spice }}
Vgate_n gate_n 0 dc {{ bias|spice }}
Vgate_p gate_p 0 dc 0

* DEVICES
{% for k in range(count) %}
Vdn{{ k }} dn{{ k }} 0 dc {{ bias|spice }}
Xn{{ k }} dn{{ k }} gate_n 0 0 sky130_fd_pr__nfet_01v8 w={{ width }} l={{ length }}
Vdp{{ k }} dp{{ k }} 0 dc 0
Xp{{ k }} dp{{ k }} gate_p bias bias sky130_fd_pr__pfet_01v8 w={{ width }} l={{ length }}
{% endfor %}

.control
set num_threads=1
set numdgt=12
op
{% for k in range(count) %}
let idn{{ k }} = abs(i(vdn{{ k }}))
print idn{{ k }}
let idp{{ k }} = abs(i(vdp{{ k }}))
print idp{{ k }}
{% endfor %}
destroy all
{% if sweep %}

* SUBTHRESHOLD SLOPE
* The gate of the first device of each type steps by the sweep's step either side of the bias.
{% for kind, source, sign in (("n", "vgate_n", 1), ("p", "vgate_p", -1)) %}
{% for side, offset in (("low", -1), ("high", 1)) %}
alter {{ source }} dc = {{ ((bias if kind == "n" else 0) + sign * offset * step)|spice }}
op
let slope_{{ kind }}_{{ side }} = abs(i(vd{{ kind }}0))
print slope_{{ kind }}_{{ side }}
destroy all
{% endfor %}
alter {{ source }} dc = {{ (bias if kind == "n" else 0)|spice }}
{% endfor %}
{% endif %}
.endc
.end
