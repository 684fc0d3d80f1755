* clock pulse source alone
{% import "_pulse.sp.j2" as pulse %}
Vclk clk 0 pwl(0 0 1 0)
Rclk clk 0 1k

.control
set num_threads=1
set numdgt=12
{% for case in cases %}
{% set k = loop.index0 %}

* CASE {{ k }}
let lead = {{ case.start|spice }}
let x = {{ case.width|spice }}
let rs = {{ case.slew|spice }}
let clock0 = {{ case.level0|spice }}
let clock1 = {{ case.level1|spice }}
{{ pulse.clock("clk", "lead", "x", "rs", "clock0", "clock1")|trim }}
tran {{ case.step|spice }} {{ case.stop|spice }} 0 {{ case.step|spice }}
meas tran first_{{ k }} when v(clk)={{ case.middle|spice }} cross=1
meas tran second_{{ k }} when v(clk)={{ case.middle|spice }} cross=2
meas tran high_{{ k }} max v(clk)
meas tran low_{{ k }} min v(clk)
meas tran lead_near_{{ k }} when v(clk)={{ case.near|spice }} cross=1
meas tran lead_far_{{ k }} when v(clk)={{ case.far|spice }} cross=1
meas tran trail_far_{{ k }} when v(clk)={{ case.far|spice }} cross=2
meas tran trail_near_{{ k }} when v(clk)={{ case.near|spice }} cross=2
{% for name in ("first", "second", "high", "low", "lead_near", "lead_far", "trail_far", "trail_near") %}
print {{ name }}_{{ k }}
{% endfor %}
{% endfor %}
.endc
.end
