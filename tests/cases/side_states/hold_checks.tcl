read_liberty cell.lib
read_verilog top.v
link_design top

create_clock -name clk -period 10 [get_ports CLK]
set_clock_transition 0.3 [get_clocks clk]
set_input_transition 0.8 [get_ports D]
set_input_delay 0.1 -clock clk [get_ports D]

# The test writes levels.tcl, which holds the side pins in one state or leaves them free.
source levels.tcl

# A hold check that OpenSTA does not time gives no path end.
foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay min -${edge}_to [get_pins flop/D]]
    if {[llength $ends] == 0} {
        puts "$edge none"
    } else {
        puts [format "%s %.9e" $edge [[lindex $ends 0] margin]]
    }
}
