{# A clock pulse drawn by the control block, width between the 50% crossings and edges at the clock's slope.
   Wider than the ramp length slew/0.6 it is a trapezoid. Up to that length it is a triangle that turns midway
   between the crossings and reaches the rail at the ramp length only. There four points stand in for the
   trapezoid, whose five would put two at one time, which ngspice warns about. The points reach alter as a
   composed vector, because $& substitution keeps only 6 significant digits. Points given as before, which
   must end at level0 ahead of the pulse's first, draw the source's earlier edges. #}
{% macro clock(source, start, width, slew, level0, level1, before="") %}
let ca = {{ start }} - {{ slew }} / 1.2
let cd = {{ start }} + {{ width }} + {{ slew }} / 1.2
if {{ width }} > {{ slew }} / 0.6
  let cb = {{ start }} + {{ slew }} / 1.2
  let cc = {{ start }} + {{ width }} - {{ slew }} / 1.2
  compose {{ source }}_pwl values 0 {{ level0 }} {% if before %}{{ before }} {% endif %}ca {{ level0 }} cb {{ level1 }} cc {{ level1 }} cd {{ level0 }}
else
  let apex = {{ start }} + {{ width }} / 2
  let peak = {{ level0 }} + ({{ level1 }} - {{ level0 }}) * (0.5 + 0.3 * {{ width }} / {{ slew }})
  compose {{ source }}_pwl values 0 {{ level0 }} {% if before %}{{ before }} {% endif %}ca {{ level0 }} apex peak cd {{ level0 }}
end
alter @v{{ source }}[pwl] = {{ source }}_pwl
{% endmacro %}
