* {{ title }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
.param vdd={{ vdd }}
{% for netlist in netlists %}
.include {{ netlist }}
{% endfor %}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage

* SUPPLY
Vsupply vpwr 0 {vdd}

* INSTANCES
{% for instance in instances %}
X{{ instance.name }}{% for node in instance.nodes %} {{ node }}{% endfor %} {{ instance.cell }}
{% endfor %}

* WIRE LOADS
{% for net, farads in loads %}
Cwire_{{ net }} {{ net }} 0 {{ farads|spice }}
{% endfor %}

* SOURCES
* Both are straight ramps across the 20 to 80 percent thresholds, written out in the netlist so that
* every time keeps nine significant digits.
Vclk clk 0 pwl({% for time, level in clock %}{{ time|spice }} {{ level|spice }} {% endfor %})
Vdin din 0 pwl({% for time, level in data %}{{ time|spice }} {{ level|spice }} {% endfor %})

* STORED LEVELS
.ic{% for node, level in storage %} v({{ node }})={{ level|spice }}{% endfor %}


.control
set num_threads=1
set numdgt=12
{% for tmax in steps %}
{% set k = loop.index0 %}

* STEP {{ k }}
tran {{ tmax|spice }} {{ tstop|spice }} 0 {{ tmax|spice }}

* CROSSINGS
{% for cycle, clock_count in (("rise", 1), ("fall", 2)) %}
meas tran port_{{ cycle }} when v(clk)={{ (vdd / 2)|spice }} rise={{ clock_count }}
meas tran launch_{{ cycle }} when v(clk_launch)={{ (vdd / 2)|spice }} rise={{ clock_count }}
meas tran capture_{{ cycle }} when v(clk_capture)={{ (vdd / 2)|spice }} rise={{ clock_count }}
meas tran q_{{ cycle }} when v(q_launch)={{ (vdd / 2)|spice }} {{ cycle }}=1
meas tran d_{{ cycle }} when v(d_capture)={{ (vdd / 2)|spice }} {{ cycle }}=1
{% endfor %}

* SETTLED LEVELS
meas tran q_before find v(q_launch) at={{ before|spice }}
meas tran d_before find v(d_capture) at={{ before|spice }}
meas tran q_after find v(q_launch) at={{ after|spice }}
meas tran d_after find v(d_capture) at={{ after|spice }}
let unsettled_{{ k }} = (abs(q_before - {{ vdd|spice }}) gt {{ (0.01 * vdd)|spice }}) + (abs(d_before - {{ vdd|spice }}) gt {{ (0.01 * vdd)|spice }}) + (abs(q_after) gt {{ (0.01 * vdd)|spice }}) + (abs(d_after) gt {{ (0.01 * vdd)|spice }})
print unsettled_{{ k }}

* FIGURES
{% for cycle in ("rise", "fall") %}
let {{ cycle }}_launch_clock_{{ k }} = launch_{{ cycle }} - port_{{ cycle }}
let {{ cycle }}_capture_clock_{{ k }} = capture_{{ cycle }} - port_{{ cycle }}
let {{ cycle }}_clock_to_q_{{ k }} = q_{{ cycle }} - launch_{{ cycle }}
let {{ cycle }}_data_arrival_{{ k }} = d_{{ cycle }} - port_{{ cycle }}
print {{ cycle }}_launch_clock_{{ k }}
print {{ cycle }}_capture_clock_{{ k }}
print {{ cycle }}_clock_to_q_{{ k }}
print {{ cycle }}_data_arrival_{{ k }}
{% endfor %}
destroy all
{% endfor %}
.endc
.end
