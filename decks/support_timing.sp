* {{cell}} delay, slew and internal energy, {{corner}}, loaded once a cell
* ----------------------------------------------------------------------
* support_timing.sp  Timing deck filled by alder-leak timing
* ----------------------------------------------------------------------

{{models}}

* kit layout extracted with capacitance
{{subcircuit}}

.options gmin=1e-15
.temp {{temperature}}

* shared grounds
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* inputs, each pulse altered for every row: the arc's pin ramps, the side pins hold
{{input_sources}}

* one instance a load, each with its own supplies so that its energy is measured apart
{{instances}}
.end
