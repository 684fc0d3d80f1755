{% import "_ramp.sp.j2" as src %}
{% include "_header.sp.j2" %}

* INPUTS
V{{ related }} {{ related|lower }} 0 pwl(0 0 1 0)
{% for pin in static %}
{{ src.level(pin) }}
{% endfor %}
{{ src.storage(storage_nodes) }}
* LOAD
Cload {{ output|lower }} 0 {{ load|spice }}

.control
set num_threads=1
set numdgt=12
let window = 0
let tries = 0
let settled = 0
let ta = 0
let tb = 0
let tstop = 0
let step = 0
let vend = 0
{% for edge in edges %}

* {{ edge.name|upper }} EDGE
{% for pin, level in edge.levels.items() %}
alterparam {{ pin }}_v0 = {{ level|spice }}
{% endfor %}
{% for node, level in edge.storage.items() %}
alterparam ic_{{ node }} = {{ level|spice }}
{% endfor %}
reset
let window = {{ start|spice }}
let tries = 0
let settled = 0

* WIDEN UNTIL SETTLED
* The step is a fixed share of the window, so one deck serves every supply from a few picoseconds of
* CLK-to-Q to milliseconds.
while settled < 1
  let ta = window / 10
  let tb = ta + {{ ramp|spice }}
{{ src.step(related|lower, (0 if edge.input == 'rise' else vdd)|spice, "ta", "tb", (vdd if edge.input == 'rise' else 0)|spice)|trim|indent(2, true) }}
  let tstop = ta + window
  let step = window / {{ points }}
  tran $&step $&tstop 0 $&step
  let vend = v({{ output|lower }})[length(time) - 1]
  if abs(vend - {{ (vdd if edge.output == 'rise' else 0)|spice }}) < {{ (0.01 * vdd)|spice }}
    let settled = 1
    meas tran dly trig v({{ related|lower }}) val={{ (vdd / 2)|spice }} {{ edge.input }}=1 targ v({{ output|lower }}) val={{ (vdd / 2)|spice }} {{ edge.output }}=LAST
    let delay_{{ edge.name }} = dly
    print delay_{{ edge.name }}
  else
    let tries = tries + 1
    if tries >= {{ limit }}
      let settled = 2
    end
    let window = 4 * window
  end
  destroy all
end
let unsettled_{{ edge.name }} = settled - 1
print unsettled_{{ edge.name }}
{% endfor %}
.endc
.end
