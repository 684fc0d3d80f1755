{% import "_ramp.sp.j2" as src %}
{% include "_header.sp.j2" %}

* INPUTS
* The related source is a pwl that the control block rewrites with alter, so a point needs no reset.
V{{ related }} {{ related|lower }} 0 pwl(0 0 1 0)
{% for pin in static %}
{{ src.level(pin) }}
{% endfor %}
{{ src.storage(storage_nodes) }}
* LOAD
Cload {{ output|lower }} 0 1f

.control
set num_threads=1
set numdgt=12
compose slews values {{ points|map(attribute='slew')|vector }}
compose loads values {{ points|map(attribute='load')|vector }}
compose windows values {{ points|map(attribute='window')|vector }}
{% for edge in edges %}

* {{ edge.name|upper }} EDGE
{% for pin, level in edge.levels.items() %}
alterparam {{ pin }}_v0 = {{ level|spice }}
{% endfor %}
{% for node, level in edge.storage.items() %}
alterparam ic_{{ node }} = {{ level|spice }}
{% endfor %}
reset
let k = 0
while k < {{ points|length }}
  let slew = slews[k]
  let load = loads[k]
  let tstart = {{ lead|spice }} - slew / 1.2
  let tfinish = {{ lead|spice }} + slew / 1.2
{{ src.step(related|lower, (0 if edge.input == 'rise' else vdd)|spice, "tstart", "tfinish", (vdd if edge.input == 'rise' else 0)|spice)|trim|indent(2, true) }}
  alter cload = $&load
  let tend = {{ lead|spice }} + windows[k]

  * WIDEN UNTIL SETTLED
  let tries = 0
  let settled = 0
  while settled < 1
    let tstop = tend + {{ (2 * tmax)|spice }}
    tran {{ tmax|spice }} $&tstop 0 {{ tmax|spice }}
    let vend = v({{ output|lower }})[length(time) - 1]
    if abs(vend - {{ (vdd if edge.output == 'rise' else 0)|spice }}) < {{ (0.01 * vdd)|spice }}
      let settled = 1
    else
      let tries = tries + 1
      if tries > {{ widen_limit }}
        let settled = 2
      end
      let tend = {{ lead|spice }} + 2 * (tend - {{ lead|spice }})
    end
  end
  let unsettled_{{ edge.name }}_$&k = settled - 1
  print unsettled_{{ edge.name }}_$&k
  if settled < 2
    meas tran dly trig v({{ related|lower }}) val={{ (vdd / 2)|spice }} {{ edge.input }}=1 targ v({{ output|lower }}) val={{ (vdd / 2)|spice }} {{ edge.output }}=1
{% if edge.output == 'rise' %}
    meas tran tr trig v({{ output|lower }}) val={{ (0.2 * vdd)|spice }} rise=1 targ v({{ output|lower }}) val={{ (0.8 * vdd)|spice }} rise=1
{% else %}
    meas tran tr trig v({{ output|lower }}) val={{ (0.8 * vdd)|spice }} fall=1 targ v({{ output|lower }}) val={{ (0.2 * vdd)|spice }} fall=1
{% endif %}
    meas tran charge integ i(vsupply) from=$&tstart to=$&tend
    meas tran ipre find i(vsupply) at=$&tstart
    meas tran ipost find i(vsupply) at=$&tend
    let delay_{{ edge.name }}_$&k = dly
    let transition_{{ edge.name }}_$&k = tr
    let energy_{{ edge.name }}_$&k = -{{ vdd|spice }} * (charge - (ipre + ipost) / 2 * (tend - tstart))
    print delay_{{ edge.name }}_$&k
    print transition_{{ edge.name }}_$&k
    print energy_{{ edge.name }}_$&k
  end

  * DESTROY
  * Plots kept in the session slow every later transient; the loop's own vectors live in the constant
  * plot, made before the first tran, and survive.
  destroy all
  let k = k + 1
end
{% endfor %}
.endc
.end
