* one data edge drawn two ways
{% import "_ramp.sp.j2" as src %}
Vd d 0 pwl(0 0 1 0)
Rd d 0 1k

.control
set num_threads=1
set numdgt=12
{% for case in cases %}
{% set k = loop.index0 %}

* CASE {{ k }}
let ta = {{ case.start|spice }}
let tb = {{ (case.start + case.ramp)|spice }}
{% if case.substituted %}
alter @vd[pwl] = [ 0 0 $&ta 0 $&tb {{ vdd|spice }} ]
{% else %}
{{ src.step("d", 0, "ta", "tb", vdd|spice)|trim }}
{% endif %}
tran {{ step|spice }} {{ (case.start + 2 * case.ramp)|spice }} 0 {{ step|spice }}
meas tran cross_{{ k }} when v(d)={{ (vdd / 2)|spice }} cross=1
print cross_{{ k }}
destroy all
{% endfor %}
.endc
.end
