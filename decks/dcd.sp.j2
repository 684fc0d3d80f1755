{% set rails = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"} %}
{% macro instance(name, subckt, ports, pins) %}
{{ name }}{% for port in ports %} {{ pins.get(port, rails.get(port)) }}{% endfor %} {{ subckt }}
{% endmacro %}
{% set leaves = fanout ** (levels - 1) %}
{% set whole = "n%d_%d" % (levels, whole_leaf) %}
{% set proxy = "n%d_%d" % (levels, proxy_leaf) %}
{# One source edge from level0 to level1 with its 50% crossing at lead, in one transient that is widened until
   the root and both measured sinks lie within a tenth of the swing of level1 at its end. Their static levels
   before the edge are the operating point, which no wider window changes. #}
{% macro settle(name, level0, level1, points) %}
let tries = 0
let settled = 0
while settled < 1
  let ta = lead - slew / 1.2
  let tb = lead + slew / 1.2
  compose a_pwl values 0 {{ level0 }} ta {{ level0 }} tb {{ level1 }}
  alter @va[pwl] = a_pwl
  let tstop = lead + window
{% if points %}
  let tmax = window / {{ points }}
{% endif %}
  tran $&tmax $&tstop 0 $&tmax
  let last = length(time) - 1
  let start_off = 0
  let end_off = 0
{% for label, node in (("root", "x"), ("whole", whole), ("proxy", proxy)) %}
  let start_{{ label }} = abs(v({{ node }})[0] - {{ level0 }})
  let end_{{ label }} = abs(v({{ node }})[last] - {{ level1 }})
  if start_{{ label }} > start_off
    let start_off = start_{{ label }}
  end
  if end_{{ label }} > end_off
    let end_off = end_{{ label }}
  end
{% endfor %}
  if start_off > swing
    let settled = 2
  else
    if end_off < swing
      let settled = 1
    else
      let tries = tries + 1
      if tries > {{ widen_limit }}
        let settled = 2
      end
      let window = 2 * window
    end
  end
  if settled = 0
    destroy all
  end
end
let {{ name }}_settled = 2 - settled
let {{ name }}_settled_$&k = {{ name }}_settled
let {{ name }}_window_$&k = window
print {{ name }}_settled_$&k
print {{ name }}_window_$&k
{% for label in ("root", "whole", "proxy") %}
let {{ name }}_start_{{ label }}_$&k = start_{{ label }}
let {{ name }}_end_{{ label }}_$&k = end_{{ label }}
print {{ name }}_start_{{ label }}_$&k
print {{ name }}_end_{{ label }}_$&k
{% endfor %}
{% endmacro %}
{% include "_header.sp.j2" %}
.include {{ flipflop_netlist }}
.include {{ clock_input_netlist }}

* SOURCE
* The header's Xdut is the driver, a buffer of the tree's own kind from the source a to the root x, so the
* root sees a real buffer edge.
Va a 0 pwl(0 0 1 0)

* CLOCK TREE, {{ levels }} LEVELS AT FANOUT {{ fanout }}
{{ instance("Xl1_0", cell, ports, {"A": "x", "X": "n1_0"})|trim }}
{% for level in range(2, levels + 1) %}
{% for k in range(fanout ** (level - 1)) %}
{{ instance("Xl%d_%d" % (level, k), cell, ports, {"A": "n%d_%d" % (level - 1, k // fanout), "X": "n%d_%d" % (level, k)})|trim }}
{% endfor %}
{% endfor %}

* SINKS
* Only the measured leaf net {{ whole }} carries whole flip-flops. Every other sink is the flip-flop's own clock
* input stage with its internal load, which keeps the deck near a quarter of the memory; {{ proxy }} is measured
* too, so the two kinds of sink can be compared.
{% for k in range(leaves) %}
{% for j in range(fanout) %}
{% if k == whole_leaf %}
{{ instance("Xff%d_%d" % (k, j), flipflop, flipflop_ports, {"CLK": "n%d_%d" % (levels, k), "D": "0", "SI": "0", "SE": "0", "Q": "q%d_%d" % (k, j)})|trim }}
{% else %}
{{ instance("Xck%d_%d" % (k, j), clock_input, clock_input_ports, {"CLK": "n%d_%d" % (levels, k)})|trim }}
{% endif %}
Cw{{ k }}_{{ j }} n{{ levels }}_{{ k }} 0 {{ wire|spice }}
{% endfor %}
{% endfor %}
.save v(x) v({{ whole }}) v({{ proxy }})

.control
set num_threads=1
set numdgt=12
compose supplies values {{ points|map(attribute='vdd')|vector }}
compose shares values {{ points|map(attribute='share')|vector }}
compose required values {{ points|map(attribute='required')|vector }}
compose reuse values {{ points|map(attribute='reuse')|vector }}
let guess = {{ first_guess|spice }}
let stopped = 0
let vdd = 0
let half = 0
let swing = 0
let top = 0
let low20 = 0
let high80 = 0
let start_off = 0
let end_off = 0
let slew = 0
let window = 0
let lead = 0
let tmax = 0
let probe_delay = 0
let probe_vdd = 0
let earlier_delay = 0
let earlier_vdd = 0
let probes = 0
let probe_settled = 0
let rise_settled = 0
let fall_settled = 0
let delay_rise = 0
let delay_fall = 0
let period = 0
let collapsed = 0
let full = 0
let k = 0
while k < {{ points|length }}
  if (required[k] > 0) | (stopped = 0)
    let vdd = supplies[k]
    alter @vsupply[dc] = vdd
    let half = vdd / 2
    let swing = 0.1 * vdd
    let top = 0.9 * vdd
    let low20 = 0.2 * vdd
    let high80 = 0.8 * vdd
    let collapsed = 1
    let rise_settled = 0
    let fall_settled = 0
    let supply_$&k = vdd
    print supply_$&k

    * PROBE
    * A rising edge from a guessed slew and window measures the tree delay, which sets the window, the step
    * and the period, and the driver's own edge, whose transition every later source edge takes. A repeat
    * of the supply at another step keeps the earlier probe, so its step is an exact fraction of the first.
    if reuse[k] = 0
      if probes > 1
        let guess = probe_delay * exp(ln(probe_delay / earlier_delay) * (probe_vdd - vdd) / (earlier_vdd - probe_vdd))
      end
      if probes > 0
        if guess < {{ growth }} * probe_delay
          let guess = {{ growth }} * probe_delay
        end
      end
      let slew = guess / 4
      let lead = 2 * slew
      let window = 4 * guess
{{ settle("probe", 0, "vdd", probe_points)|indent(6, true) }}
      if probe_settled > 0
        meas tran probe_d trig v(x) val=$&half rise=1 targ v({{ whole }}) val=$&half rise=1
        meas tran root_slew trig v(x) val=$&low20 rise=1 targ v(x) val=$&high80 rise=1
        let earlier_delay = probe_delay
        let earlier_vdd = probe_vdd
        let probe_delay = probe_d
        let probe_vdd = vdd
        let probes = probes + 1
        let slew = root_slew
        let lead = 2 * slew
      end
      destroy all
    end
    if probe_settled > 0
      let tmax = probe_delay / {{ levels }} / shares[k]
      let probe_delay_$&k = probe_delay
      let slew_$&k = slew
      let tmax_$&k = tmax
      print probe_delay_$&k
      print slew_$&k
      print tmax_$&k
    end
{% for edge in ("rise", "fall") %}

    * {{ edge|upper }} EDGE
    if probe_settled > 0
      let window = {{ edge_window }} * probe_delay
{{ settle(edge, 0 if edge == "rise" else "vdd", "vdd" if edge == "rise" else 0, 0)|indent(6, true) }}
      if {{ edge }}_settled > 0
        meas tran d_whole trig v(x) val=$&half {{ edge }}=1 targ v({{ whole }}) val=$&half {{ edge }}=1
        meas tran d_proxy trig v(x) val=$&half {{ edge }}=1 targ v({{ proxy }}) val=$&half {{ edge }}=1
        let delay_{{ edge }} = d_whole
        let delay_{{ edge }}_$&k = d_whole
        let delay_{{ edge }}_proxy_$&k = d_proxy
        print delay_{{ edge }}_$&k
        print delay_{{ edge }}_proxy_$&k
      end
      destroy all
    end
{% endfor %}

    * CLOCK
    * {{ pulses }} pulses of a 50% clock whose period is a fixed multiple of the slower tree delay. The last is
    * measured, after the flip-flops have taken their clocked state.
    if (rise_settled > 0) & (fall_settled > 0)
      let period = {{ period_factor }} * delay_rise
      if delay_fall > delay_rise
        let period = {{ period_factor }} * delay_fall
      end
{% for p in range(pulses) %}
      let r{{ p }}a = lead + {{ p }} * period - slew / 1.2
      let r{{ p }}b = lead + {{ p }} * period + slew / 1.2
      let f{{ p }}a = lead + ({{ p }} + 0.5) * period - slew / 1.2
      let f{{ p }}b = lead + ({{ p }} + 0.5) * period + slew / 1.2
{% endfor %}
      compose a_pwl values 0 0{% for p in range(pulses) %} r{{ p }}a 0 r{{ p }}b vdd f{{ p }}a vdd f{{ p }}b 0{% endfor %}

      alter @va[pwl] = a_pwl
      let tstop = lead + {{ pulses }} * period
      tran $&tmax $&tstop 0 $&tmax

      * SWING OF THE MEASURED PULSE
      let rise_from = lead + {{ pulses - 1 }} * period - period / 4
      let rise_to = lead + {{ pulses - 1 }} * period
      let fall_from = rise_to + period / 4
      let low_from = rise_to + 3 * period / 4
      meas tran before_min min v({{ whole }}) from=$&rise_from to=$&rise_to
      meas tran pulse_max max v({{ whole }}) from=$&rise_to to=$&low_from
      meas tran after_min min v({{ whole }}) from=$&low_from to=$&tstop
      meas tran proxy_before_min min v({{ proxy }}) from=$&rise_from to=$&rise_to
      meas tran proxy_max max v({{ proxy }}) from=$&rise_to to=$&low_from
      meas tran proxy_after_min min v({{ proxy }}) from=$&low_from to=$&tstop
      let sink_low = before_min
      if after_min > before_min
        let sink_low = after_min
      end
      let proxy_low = proxy_before_min
      if proxy_after_min > proxy_before_min
        let proxy_low = proxy_after_min
      end
      let period_$&k = period
      let sink_low_$&k = sink_low
      let sink_high_level_$&k = pulse_max
      let proxy_low_$&k = proxy_low
      let proxy_high_level_$&k = proxy_max
      print period_$&k
      print sink_low_$&k
      print sink_high_level_$&k
      print proxy_low_$&k
      print proxy_high_level_$&k

      * HIGH TIMES
      * Crossings are taken only where both sinks swing to within a tenth of each rail, since a collapsed
      * pulse has none to take.
      let full = 0
      if (sink_low < swing) & (pulse_max > top) & (proxy_low < swing) & (proxy_max > top)
        let full = 1
      end
      let full_swing_$&k = full
      print full_swing_$&k
      if full > 0
        meas tran root_h trig v(x) val=$&half rise=1 td=$&rise_from targ v(x) val=$&half fall=1 td=$&fall_from
        meas tran sink_h trig v({{ whole }}) val=$&half rise=1 td=$&rise_from targ v({{ whole }}) val=$&half fall=1 td=$&fall_from
        meas tran proxy_h trig v({{ proxy }}) val=$&half rise=1 td=$&rise_from targ v({{ proxy }}) val=$&half fall=1 td=$&fall_from
        let root_high_$&k = root_h
        let sink_high_$&k = sink_h
        let proxy_high_$&k = proxy_h
        print root_high_$&k
        print sink_high_$&k
        print proxy_high_$&k
        if (sink_h >= {{ high_floor }} * period) & (proxy_h >= {{ high_floor }} * period)
          let collapsed = 0
        end
      end
      destroy all
    end

    * NEXT SUPPLY
    * The grid below the required supplies ends at the first collapse.
    if collapsed > 0
      let stopped = 1
    end
  end
  let k = k + 1
end
.endc
.end
