# ----------------------------------------------------------------------
# compare_libraries.tcl  OpenSTA reports of one library on a fixed case
# ----------------------------------------------------------------------

# Settings written by alder-leak opensta-compare into the run folder
source settings.tcl

read_liberty $liberty_file

# Command units are set after the library and before the constraints, because OpenSTA
# takes them from the first library read and the SDC and reports would follow a scaled one.
set_cmd_units -time ns -capacitance pF -resistance kOhm -voltage V -current mA -distance um

read_verilog $netlist_file
link_design $top_module
read_sdc $sdc_file
source $reports_file
puts "compare_libraries: reports complete"
