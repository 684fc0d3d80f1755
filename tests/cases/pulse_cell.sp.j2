* one CLK pulse written out in full, into one copy of the cell per stored value
.lib {{ models }} {{ process }}
.temp {{ temp }}
.include {{ netlist }}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage

* SOURCES
Vsupply vpwr 0 {{ vdd|spice }}
Vclk clk 0 pwl({% for time, level in clock %} {{ time }} {{ level }}{% endfor %} )
{% for copy in copies %}
{% for pin, level in copy.levels.items() %}
V{{ pin }}{{ copy.value }} {{ pin|lower }}{{ copy.value }} 0 {{ level|spice }}
{% endfor %}
{% endfor %}

* COPIES
{% for copy in copies %}
Xcopy{{ copy.value }} {{ copy.nets|join(" ") }} {{ cell }}
Cload{{ copy.value }} q{{ copy.value }} 0 {{ load|spice }}
{% endfor %}
.ic{% for copy in copies %}{% for node, level in copy.start.items() %} v(xcopy{{ copy.value }}.{{ node }})={{ level|spice }}{% endfor %}{% endfor %}


.control
set num_threads=1
set numdgt=12
tran {{ step|spice }} {{ stop|spice }} 0 {{ step|spice }}
{% for copy in copies %}
{% for name, node in copy.probes.items() %}
let {{ name }} = v({{ node }})[length(time) - 1]
print {{ name }}
{% endfor %}
{% endfor %}
.endc
.end
