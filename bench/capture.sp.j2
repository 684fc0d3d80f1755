{% import "_ramp.sp.j2" as src %}
{% include "_header.sp.j2" %}

* SOURCES
V{{ related }} {{ related|lower }} 0 pwl({{ clock|join(" ") }})
{% for pin, points in data.items() %}
V{{ pin }} {{ pin|lower }} 0 pwl({{ points|join(" ") }})
{% endfor %}
{{ src.held(storage) }}
* LOAD
Cload {{ output|lower }} 0 {{ load|spice }}

.control
set num_threads=1
set numdgt=12
tran {{ tmax|spice }} {{ tstop|spice }} 0 {{ tmax|spice }}
let qend = v({{ output|lower }})[length(time) - 1]
print qend
let switched = 0
{% if expect %}
if qend > {{ (0.95 * vdd)|spice }}
  let switched = 1
end
{% else %}
if qend < {{ (0.05 * vdd)|spice }}
  let switched = 1
end
{% endif %}
if switched > 0
  meas tran tcross when v({{ output|lower }})={{ (0.5 * vdd)|spice }} cross=LAST
  meas tran tsettle when v({{ output|lower }})={{ (0.95 if expect else 0.05) * vdd }} cross=LAST
  meas tran extreme {{ "min" if expect else "max" }} v({{ output|lower }}) from=$&tsettle to={{ tend|spice }}
  print tcross
  print extreme
end
.endc
.end
