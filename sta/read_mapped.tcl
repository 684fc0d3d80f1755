# The setup file named by MAPPING_SETUP sets every variable read below, one file per run.
source $::env(MAPPING_SETUP)

foreach liberty [concat $cell_libraries [list $logic_liberty]] {
    read_liberty $liberty
}
read_verilog $netlist
link_design $top

# LIBRARY CELL OF EACH INSTANCE
set instances [get_cells *]
foreach instance $instances {
    puts "instance [get_full_name $instance] [get_full_name [get_lib_cells -of_objects $instance]]"
}
puts "linked [llength $instances]"
