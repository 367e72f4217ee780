# ----------------------------------------------------------------------
# timed_path.tcl  OpenSTA delay of one path at every ramp and load
# ----------------------------------------------------------------------

# Settings written by alder-leak timed-paths into the run folder
source settings.tcl

read_liberty $liberty_file
read_verilog $netlist_file
link_design $top_module

# Ramps in ps and loads in fF, whatever units the library uses
set_cmd_units -time ps -capacitance ff

# Every pin of the path with its arrival, for both input edges of each case.
# Two paths to one end are asked for, so that a second path shows.
foreach {case ramp load} $cases {
    set_input_transition $ramp [get_ports $input_port]
    set_load $load [get_ports $output_port]
    foreach edge {rise fall} {
        set ends [find_timing_paths -unconstrained -${edge}_from [get_ports $input_port] \
                      -to [get_ports $output_port] -endpoint_path_count 2 -group_path_count 2]
        puts "timed_path: paths $case $edge [llength $ends]"
        foreach end $ends {
            foreach point [get_property $end points] {
                set pin [get_full_name [get_property $point pin]]
                puts "timed_path: point $case $edge $pin [get_property $point arrival]"
            }
        }
    }
}
puts "timed_path: report complete"
