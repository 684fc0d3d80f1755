{% import "_ramp.sp.j2" as src %}
{% include "_header.sp.j2" %}

* SOURCES
{% for pin in pins %}
V{{ pin }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
{{ src.storage(storage_nodes) }}
* LOAD
Cload {{ output|lower }} 0 {{ load|spice }}

.control
set num_threads=1
set numdgt=12
{% for key in columns %}
compose c_{{ key }} values {{ items|map(attribute=key)|vector }}
{% endfor %}
let k = 0
while k < {{ items|length }}
{% for node in storage_nodes %}
  let value = c_ic_{{ node }}[k]
  alterparam ic_{{ node }} = $&value
{% endfor %}
  reset
  let slew = c_slew[k]
  let ta = c_time[k] - slew / 1.2
  let tb = c_time[k] + slew / 1.2
  let tend = c_end[k]
{% for pin in pins %}
  let v0 = c_{{ pin }}_v0[k]
  let v1 = c_{{ pin }}_v1[k]
{{ src.step(pin|lower, "v0", "ta", "tb", "v1")|trim|indent(2, true) }}
{% endfor %}
  let tstop = tend + {{ (2 * tmax)|spice }}
  tran {{ tmax|spice }} $&tstop 0 {{ tmax|spice }}
  if c_event[k] > 0

    * EVENT
    meas tran supply integ i(vsupply) from=$&ta to=$&tend
    meas tran ipre find i(vsupply) at=$&ta
    meas tran ipost find i(vsupply) at=$&tend
    let energy_$&k = -{{ vdd|spice }} * (supply - (ipre + ipost) / 2 * (tend - ta))
    print energy_$&k
{% for pin in pins %}
    meas tran q{{ pin|lower }} integ i(v{{ pin|lower }}) from=$&ta to=$&tend
    let charge_{{ pin|lower }}_$&k = -q{{ pin|lower }}
    print charge_{{ pin|lower }}_$&k
{% endfor %}
    meas tran qout find v({{ output|lower }}) at=$&tend
    let output_$&k = qout
    print output_$&k
  else

    * LEAKAGE
    let tlate = tend / 2
    meas tran ileak avg i(vsupply) from=$&tlate to=$&tend
    let leakage_$&k = -{{ vdd|spice }} * ileak
    print leakage_$&k
    meas tran qout find v({{ output|lower }}) at=$&tlate
    let output_$&k = qout
    print output_$&k
  end

  * DESTROY
  destroy all
  let k = k + 1
end
.endc
.end
