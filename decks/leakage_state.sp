* {{cell}} state-dependent leakage, {{corner}}, loaded once a cell
* ----------------------------------------------------------------------
* leakage_state.sp   Leakage deck filled by alder-leak characterise
* ----------------------------------------------------------------------

{{models}}

* kit subcircuit, read in place
{{subcircuit}}

* gear, because trapezoidal integration rings on a settled state
.options gmin=1e-15 method=gear
.temp {{temperature}}

* separate supplies, so channel and well currents are measured apart
Vvpwr vpwr 0 {{vdd}}
Vvpb vpb 0 {{vdd}}
Vvgnd vgnd 0 0
Vvnb vnb 0 0

* inputs, each PWL altered for every state
{{input_sources}}

X1 {{instance_nodes}} {{cell}}
.end
