* alder-leak direct leakage run: {{title}}
* ----------------------------------------------------------------------
* direct_leakage.sp   Independent ngspice -b leakage run of cell states
* ----------------------------------------------------------------------

{{models}}
.include {{netlist}}

* The default gmin would add about 1.8 pA a reverse-biased junction, and the
* trapezoidal method rings on a settled state.
.options gmin=1e-15 method=gear
.temp {{temperature}}
{{parameters}}
* States
{{states}}
{{nodesets}}
.control
set wr_vecnames
set wr_singlescale
{{alters}}{{analysis}}
{{outputs}}
.endc
.end
