{% set rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"} %}
{% macro instance(name, pins, of=cell, pinout=ports) %}
{{ name }}{% for port in pinout %} {{ pins.get(port, rails.get(port)) }}{% endfor %} {{ of }}
{% endmacro %}
{# A crossing is measured only where the node lies on either side of the threshold at the window's two ends,
   since a failed measure is an ngspice error and a cell that failed must still reach its verdict. The window
   opens well ahead of the source edge, because $& gives td only 6 significant digits and a td that lands past
   a 1 ps edge would find the next one. #}
{% macro crossing(n, m) %}
{% set low, high = ("low20", "high80") if m.kind == "transition" else ("half", "half") %}
meas tran {{ n }}_g0 find v({{ m.node }}) at=$&{{ m.start }}
meas tran {{ n }}_g1 find v({{ m.node }}) at=$&{{ m.end }}
let {{ n }}_crossed = 0
{% if m.edge == "rise" %}
if ({{ n }}_g0 < {{ low }}) & ({{ n }}_g1 > {{ high }})
{% else %}
if ({{ n }}_g0 > {{ high }}) & ({{ n }}_g1 < {{ low }})
{% endif %}
  let {{ n }}_crossed = 1
{% if m.kind == "delay" %}
  meas tran {{ n }} trig v({{ m.source }}) val=$&half {{ m.source_edge }}=1 td=$&{{ m.start }} targ v({{ m.node }}) val=$&half {{ m.edge }}=1 td=$&{{ m.start }}
{% else %}
  meas tran {{ n }} trig v({{ m.node }}) val=$&{{ low if m.edge == "rise" else high }} {{ m.edge }}=1 td=$&{{ m.start }} targ v({{ m.node }}) val=$&{{ high if m.edge == "rise" else low }} {{ m.edge }}=1 td=$&{{ m.start }}
{% endif %}
  let k_{{ n }} = {{ n }}
  print {{ n }}
end
print {{ n }}_crossed
{% endmacro %}
{% macro measures(s) %}
{% for m in s.measures %}
{% set n = s.name ~ "_" ~ m.name %}
{% if m.kind == "level" %}
meas tran {{ n }} find v({{ m.node }}) at=$&{{ m.at }}
print {{ n }}
{% elif m.kind == "extreme" %}
meas tran {{ n }}_max max v({{ m.node }}) from=$&{{ m.start }} to=$&{{ m.end }}
meas tran {{ n }}_min min v({{ m.node }}) from=$&{{ m.start }} to=$&{{ m.end }}
print {{ n }}_max
print {{ n }}_min
{% elif m.kind == "high" %}
{# The high time runs from the first rising crossing after the window opens to the next falling one. A node
   that starts the window high, or never crosses, has no pulse there. #}
meas tran {{ n }}_g0 find v({{ m.node }}) at=$&{{ m.start }}
meas tran {{ n }}_top max v({{ m.node }}) from=$&{{ m.start }} to=$&{{ m.end }}
let {{ n }}_found = 0
if ({{ n }}_g0 < half) & ({{ n }}_top > half)
  meas tran {{ n }}_up when v({{ m.node }})=$&half rise=1 td=$&{{ m.start }}
  meas tran {{ n }}_bottom min v({{ m.node }}) from=$&{{ n }}_up to=$&{{ m.end }}
  if {{ n }}_bottom < half
    meas tran {{ n }}_down when v({{ m.node }})=$&half fall=1 td=$&{{ n }}_up
    let {{ n }}_found = 1
    let {{ n }} = {{ n }}_down - {{ n }}_up
    print {{ n }}
  end
end
print {{ n }}_found
{% else %}
{{ crossing(n, m) }}
{% endif %}
{% endfor %}
{% endmacro %}
{% macro sequence(s) %}

* {{ s.name|upper }}
{% if s.widen %}
let w = {{ s.widen.start }}
{% endif %}
let tries = 0
let settled = 0
while settled < 1
{% for name, expression in s.times %}
  let {{ name }} = {{ expression }}
{% endfor %}
{% for source, points in s.sources.items() %}
  compose {{ source }}_pwl values 0 {{ (points[0][1] * vdd)|spice }}{% for time, level in points[1:] %} {{ time }} {{ (level * vdd)|spice }}{% endfor %}

  alter @v{{ source }}[pwl] = {{ source }}_pwl
{% endfor %}
{% if s.load is not none %}
  alter cload = {{ s.load|spice }}
{% endif %}
  let tstop = {{ s.stop }}
  let tmax = {{ s.tmax }}
  tran $&tmax $&tstop 0 $&tmax
  let reached = time[length(time) - 1]
  let settled = 1
{% if s.widen %}

  * SETTLED
  * The node has crossed mid-rail toward its new level and moved by less than the share below over the last
  * tenth of the window. Otherwise the window grows by the factor below, a bounded number of times.
{% for node, at, target in s.widen.settle %}
  meas tran e_end find v({{ node }}) at=$&{{ at }}
  let at_before = {{ at }} - w / 10
  meas tran e_before find v({{ node }}) at=$&at_before
  if {% if target %}(e_end < half){% else %}(e_end > half){% endif %} | (abs(e_end - e_before) > {{ s.widen.share }} * supply)
    let settled = 0
  end
{% endfor %}
  if settled = 0
    let tries = tries + 1
    if tries >= {{ s.widen.limit }}
      let settled = 2
    else
      let w = {{ s.widen.factor }} * w
      destroy all
    end
  end
{% endif %}
end
let {{ s.name }}_stop = tstop
let {{ s.name }}_reached = reached
print {{ s.name }}_stop
print {{ s.name }}_reached
{% if s.widen %}
let {{ s.name }}_settled = 2 - settled
let {{ s.name }}_window = w
print {{ s.name }}_settled
print {{ s.name }}_window
if settled > 1
  let ok = 0
end
{% endif %}
{{ measures(s) }}
destroy all
{% endmacro %}
{% include "_header.sp.j2" %}

{% if kind == "sdff" %}
.include {{ clock_netlist }}

* SOURCES
Vclk clk 0 pwl(0 0 1 0)
Vd d 0 pwl(0 0 1 0)
Vsi si 0 pwl(0 0 1 0)
Vse se 0 pwl(0 0 1 0)
Vclk_in clk_in 0 pwl(0 0 1 0)

* SECOND CELL
* Q of the cell under test drives both D and SI of a second copy, so SE alone picks a D chain or an SI chain.
{{ instance(second.instance, {"CLK": "clk", "D": "q", "SI": "q", "SE": "se", "Q": second.net("q")}) }}

* BUFFER-DRIVEN CELL
* A third copy takes its CLK from {{ clock_cell }}, whose input stands low except in the sequence that drives it.
{{ instance("Xclock", {"A": "clk_in", "X": "clk_buffered"}, clock_cell, clock_ports) }}
{{ instance(buffered.instance, {"CLK": "clk_buffered", "D": "d", "SI": "si", "SE": "se", "Q": buffered.net("q")}) }}

* LOADS
Cload q 0 {{ load|spice }}
Csecond {{ second.net("q") }} 0 {{ load|spice }}
Cbuffered {{ buffered.net("q") }} 0 {{ load|spice }}
{% else %}
* SOURCE
Va a 0 pwl(0 0 1 0)

* CHAIN OF {{ outputs|length }}
{% for k in range(1, outputs|length) %}
{{ instance("Xchain%d" % (k + 1), {"A": outputs[k - 1], "X": outputs[k]}) }}
{% endfor %}
* The last cell of the chain drives one more of its kind, as every other cell does.
{{ instance("Xload", {"A": outputs[-1], "X": "nload"}) }}
{% endif %}
.save{% for node in saved %} v({{ node }}){% endfor %}


.control
set num_threads=1
set numdgt=12
let supply = {{ vdd|spice }}
let half = supply / 2
let low20 = 0.2 * supply
let high80 = 0.8 * supply
let ok = 1
{% for name in variables %}
let {{ name }} = 0
{% endfor %}
{% if kind != "sdff" %}

* STATIC STATES
{% for state in (0, 1) %}
compose a_pwl values 0 {{ (state * vdd)|spice }} 1 {{ (state * vdd)|spice }}
alter @va[pwl] = a_pwl
op
{% for node in outputs %}
let static{{ state }}_{{ node }} = v({{ node }})
print static{{ state }}_{{ node }}
{% endfor %}
destroy all
{% endfor %}
{% endif %}
{% for s in probes %}
if ok > 0
{{ sequence(s)|indent(2, true) }}
end
{% endfor %}

* UNITS
* Every window and ramp below is a multiple of what the probes measured at this supply.
if ok > 0
{% for name, expression in units %}
  let {{ name }} = {{ expression }}
  let unit_{{ name }} = {{ name }}
  print unit_{{ name }}
  if {{ name }} <= 0
    let ok = 0
  end
{% endfor %}
end
{% for s in sequences %}
if ok > 0
{{ sequence(s)|indent(2, true) }}
end
{% endfor %}
.endc
.end
