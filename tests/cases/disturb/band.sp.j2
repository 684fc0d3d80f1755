* band watch of the constraint deck on a drawn Q
{% import "_judge.sp.j2" as judge %}
Vq q 0 pwl(0 0 1 0)
Rq q 0 1k

.control
set num_threads=1
set numdgt=12
{{ judge.vectors()|trim }}
{% for case in cases %}
{% set k = loop.index0 %}

* CASE {{ k }}
let qe = {{ case.expect }}
let tcap = {{ case.tcap|spice }}
let tend = {{ case.tend|spice }}
compose q_pwl values{% for time, level in case.points %} {{ time|spice }} {{ level|spice }}{% endfor %}

alter @vq[pwl] = q_pwl
tran {{ step|spice }} {{ case.stop|spice }} 0 {{ step|spice }}
{{ judge.read("q", vdd)|trim }}
{% for name in ("switched", "crossed", "disturbed", "tq") %}
let {{ name }}_{{ k }} = {{ name }}
print {{ name }}_{{ k }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
