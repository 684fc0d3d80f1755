# The setup file named by MAPPING_SETUP sets every variable read below, one file per run.
source $::env(MAPPING_SETUP)
set here [file dirname [file normalize [info script]]]

# CELL LIBRARIES
foreach liberty [concat $cell_libraries [list $logic_liberty]] {
    yosys read_liberty -lib $liberty
}

# clkbufmap only buffers nets that reach a port marked clkbuf_sink on a black box, and read_liberty marks
# none, so we mark the flip-flop's clock pin ourselves. Yosys's own $_DFF_ cells are never sinks.
yosys setattr -set clkbuf_sink 1 =$flop_cell/$flop_clock

# SYNTHESIS
yosys read_verilog $design
yosys synth -top $top
yosys dfflegalize -cell {$_DFF_P_} 01

# FLIP-FLOPS
if {$flop_route eq "techmap"} {
    set defines {}
    foreach define $techmap_defines {
        lappend defines -D $define
    }
    yosys techmap -map [file join $here scan_flop_map.v] {*}$defines
} else {
    yosys dfflibmap -liberty $flop_liberty
}

# CLOCK BUFFER
if {$clock_buffer ne ""} {
    yosys clkbufmap -buf $clock_buffer $buffer_output:$buffer_input
}

# LOGIC
yosys abc -liberty $logic_liberty
yosys opt_clean
yosys rename -enumerate
yosys check -assert

# NETLIST
yosys write_verilog -noattr $netlist
yosys write_json $json
