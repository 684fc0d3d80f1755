{% set rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"} %}
{% macro instance(name, pins) %}
{{ name|capitalize }}{% for port in ports %} {{ pins.get(port, rails.get(port)) }}{% endfor %} {{ cell }}
{% endmacro %}
{# A crossing is measured only where the node lies on either side of the threshold at the window's two ends,
   since a failed measure is an ngspice error and a sample that failed must still reach its verdict. #}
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
{% else %}
{{ crossing(n, m) }}
{% endif %}
{% endfor %}
{% endmacro %}
{% macro sequence(s, vdd) %}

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
{% for sample in samples %}
  alter c{{ sample.site.prefix }}load = {{ s.load|spice }}
{% endfor %}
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
* {{ title }}
.lib {{ models }} {{ section }}
.temp {{ temp }}
.include {{ netlist }}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage
{% if seed is not none %}
* The mismatch draws are made when the netlist is parsed, so the seed must be an option of the netlist.
.options seed={{ seed }}
{% endif %}

* SUPPLY
Vsupply vpwr 0 dc {{ blocks[0].vdd|spice }}

* SOURCES
{% for source in sources %}
V{{ source }} {{ source }} 0 pwl(0 0 1 0)
{% endfor %}

* SAMPLES
{% for sample in samples %}
{{ instance(sample.site.instance, sample.pins) }}
C{{ sample.site.prefix }}load {{ sample.output }} 0 {{ load|spice }}
{% endfor %}
.save{% for node in saved %} v({{ node }}){% endfor %}


.control
set num_threads=1
set numdgt=12
{% for name in variables %}
let {{ name }} = 0
{% endfor %}
{% for block in blocks %}

* SUPPLY {{ block.vdd }} V
let supply = {{ block.vdd|spice }}
print supply
alter vsupply dc = {{ block.vdd|spice }}
let half = supply / 2
let low20 = 0.2 * supply
let high80 = 0.8 * supply
let ok = 1
{% for s in block.probes %}
if ok > 0
{{ sequence(s, block.vdd)|indent(2, true) }}
end
{% endfor %}

* UNITS
if ok > 0
{% for name, expression in block.units %}
  let {{ name }} = {{ expression }}
  let unit_{{ name }} = {{ name }}
  print unit_{{ name }}
  if {{ name }} <= 0
    let ok = 0
  end
{% endfor %}
end
{% for s in block.sequences %}
if ok > 0
{{ sequence(s, block.vdd)|indent(2, true) }}
end
{% endfor %}
print ok
{% endfor %}
.endc
.end
