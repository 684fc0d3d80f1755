{# A straight ramp across the 20 to 80 percent thresholds, so the full swing takes slew/0.6. #}
{% macro ramp(pin) %}
.param {{ pin }}_v0=0 {{ pin }}_v1=0 {{ pin }}_t=1n {{ pin }}_s=10p
V{{ pin }} {{ pin|lower }} 0 pwl(0 {{ '{' }}{{ pin }}_v0{{ '}' }} {{ '{' }}{{ pin }}_t-{{ pin }}_s/1.2{{ '}' }} {{ '{' }}{{ pin }}_v0{{ '}' }} {{ '{' }}{{ pin }}_t+{{ pin }}_s/1.2{{ '}' }} {{ '{' }}{{ pin }}_v1{{ '}' }})
{% endmacro %}
{% macro level(pin) %}
.param {{ pin }}_v0=0
V{{ pin }} {{ pin|lower }} 0 {{ '{' }}{{ pin }}_v0{{ '}' }}
{% endmacro %}
{% macro storage(nodes) %}
{% for node in nodes %}
.param ic_{{ node }}=0
{% endfor %}
{% if nodes %}
.ic{% for node in nodes %} v(xdut.{{ node }})={{ '{' }}ic_{{ node }}{{ '}' }}{% endfor %}

{% endif %}
{% endmacro %}
{% macro held(levels) %}
{% if levels %}
.ic{% for node, level in levels.items() %} v(xdut.{{ node }})={{ level|spice }}{% endfor %}

{% endif %}
{% endmacro %}
{# One step of a source, drawn in the control block. The times reach alter as a composed vector, because
   $& substitution keeps only 6 significant digits, a 1 ps grid at 100 ns. #}
{% macro step(source, level0, start, finish, level1) %}
compose {{ source }}_pwl values 0 {{ level0 }} {{ start }} {{ level0 }} {{ finish }} {{ level1 }}
alter @v{{ source }}[pwl] = {{ source }}_pwl
{% endmacro %}
{# A source that moves from its start level to level0 between move_start and move_end, then steps to level1. #}
{% macro moved(source, start_level, move_start, move_end, level0, start, finish, level1) %}
compose {{ source }}_pwl values 0 {{ start_level }} {{ move_start }} {{ start_level }} {{ move_end }} {{ level0 }} {{ start }} {{ level0 }} {{ finish }} {{ level1 }}
alter @v{{ source }}[pwl] = {{ source }}_pwl
{% endmacro %}
