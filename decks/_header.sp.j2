* {{ title }}
.lib {{ models }} {{ process }}
.temp {{ temp }}
.param vdd={{ vdd }}
.include {{ netlist }}
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.options noinit nopage

* SUPPLY
Vsupply vpwr 0 {vdd}

* CELL
Xdut{% for port in ports %} {{ {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}.get(port, port|lower) }}{% endfor %} {{ cell }}
