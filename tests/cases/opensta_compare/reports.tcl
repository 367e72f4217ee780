# ----------------------------------------------------------------------
# reports.tcl  Path timing and power split of the flop-to-flop path
# ----------------------------------------------------------------------

set_power_activity -global -activity 0.2 -duty 0.5

# Setup and hold of the launch through nand2_1 and inv_1
report_checks -path_delay max -from launch_flop/CLK -to capture_flop/D -digits 6 \
    -fields {slew cap input_pins}
report_checks -path_delay min -from launch_flop/CLK -to capture_flop/D -digits 6 \
    -fields {slew cap input_pins}

# Internal, switching and leakage power
report_power -digits 6
report_power -instances [get_cells *] -digits 6
