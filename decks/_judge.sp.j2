{# Vectors that the read step writes and that must outlive a destroy, made before the first tran. #}
{% macro vectors() %}
let qend = 0
let switched = 0
let crossed = 0
let tcross = 0
let tq = 0
let disturbed = 0
{% endmacro %}
{# The read step of one capture, from qe (the value Q must end at), tcap (the capture edge) and tend (the end
   of the window). Q has switched when its last point lies within 5% of its rail, and has crossed when its last
   50% crossing comes after tcap, which gives tq. Q is disturbed when it leaves the band within 10% of its rail
   after the watch has opened, at the capture edge if Q is in the band there and at its first entry after it
   otherwise. Each figure starts at its failing value, so a line that ngspice cannot evaluate, or a meas that
   finds no crossing, leaves a fail behind. #}
{% macro read(output, vdd) %}
let qend = v({{ output }})[length(time) - 1]
let switched = 0
if qe > 0.5
  if qend > {{ (0.95 * vdd)|spice }}
    let switched = 1
  end
else
  if qend < {{ (0.05 * vdd)|spice }}
    let switched = 1
  end
end
let crossed = 0
let tq = 0
if switched > 0
  let tcross = tcap - 1
  meas tran tcross when v({{ output }})={{ (0.5 * vdd)|spice }} cross=LAST
  if tcross > tcap
    let crossed = 1
    let tq = tcross - tcap
  end
end

* BAND WATCH
let disturbed = 1
if qe > 0.5
  let inband = v({{ output }}) ge {{ (0.9 * vdd)|spice }}
else
  let inband = v({{ output }}) le {{ (0.1 * vdd)|spice }}
end
let watched = avg((time ge tcap) * inband) gt 0
let disturbed = vecmax(watched * (time le tend) * (1 - inband)) gt 0
{% endmacro %}
