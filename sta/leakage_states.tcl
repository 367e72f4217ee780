# ----------------------------------------------------------------------
# leakage_states.tcl  OpenSTA leakage of instances held in one state
# ----------------------------------------------------------------------

# Settings written by alder-leak opensta-states into the run folder
source settings.tcl

read_liberty $liberty_file
read_verilog $netlist_file
link_design $top_module

# The clock is virtual because a clock on CLK makes OpenSTA refuse the CLK
# activity and average the two CLK states.
create_clock -name virtual -period 10

# Held inputs and stored values
foreach {port duty} $input_duties {
    set_power_activity -input_ports $port -activity 0 -duty $duty
}
foreach {pin duty} $output_duties {
    set_power_activity -pins $pin -activity 0 -duty $duty
}

report_power -instances [get_cells *] -digits 6
puts "leakage_states: report complete"
