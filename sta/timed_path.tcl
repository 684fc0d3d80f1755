# The setup file named by TIMED_PATH_SETUP sets every variable read below, one file per corner.
source $::env(TIMED_PATH_SETUP)

foreach liberty $libraries {
    read_liberty $liberty
}
read_verilog $netlist
link_design timed_path
read_spef $spef

create_clock -name clk -period $period [get_ports clk]
set_input_transition $clock_transition [get_ports clk]
set_propagated_clock [all_clocks]

# SDF ROUND TRIP
# The figures below are read after the written SDF is annotated back, so they are the delays that a
# gate-level simulation of the path would use.
write_sdf -digits 6 -no_timestamp -no_version $sdf
read_sdf $sdf

# FIGURES
# The arrival queries below do not start the search themselves.
sta::find_timing_cmd 1
set count 0

proc figure {name value} {
    global count
    if {$value eq "none"} {
        puts "$name none"
    } else {
        puts [format "%s %.9e" $name $value]
    }
    incr count
}

proc arrival {pin edge analysis} {
    set vertex [lindex [[get_pins $pin] vertices] 0]
    set path [sta::vertex_worst_arrival_path_rf $vertex $edge $analysis]
    if {$path eq "NULL" || $path eq ""} {
        error "no $analysis $edge arrival at $pin"
    }
    return [$path arrival]
}

foreach analysis {max min} {
    set launch_clock [arrival launch/CLK rise $analysis]
    figure ${analysis}_launch_clock $launch_clock
    figure ${analysis}_capture_clock [arrival capture/CLK rise $analysis]
    foreach edge {rise fall} {
        figure ${analysis}_${edge}_clock_to_q [expr {[arrival launch/Q $edge $analysis] - $launch_clock}]
        figure ${analysis}_${edge}_data_arrival [arrival capture/D $edge $analysis]
    }
}

# A check that the Liberty lacks gives no path end, and its slack and library time print as none.
foreach {check analysis} {setup max hold min} {
    foreach edge {rise fall} {
        set ends [find_timing_paths -path_delay $analysis -${edge}_to [get_pins capture/D]]
        if {[llength $ends] == 0} {
            figure ${check}_${edge}_slack none
            figure ${check}_${edge}_library none
        } else {
            set end [lindex $ends 0]
            figure ${check}_${edge}_slack [$end slack]
            figure ${check}_${edge}_library [$end margin]
        }
    }
}
puts "figures $count"
