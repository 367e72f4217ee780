* alder-leak capacitance check: {{title}}
* ----------------------------------------------------------------------
* capacitance_ac.sp   Small-signal pin capacitance over a bias sweep
* ----------------------------------------------------------------------

{{models}}
.include {{netlist}}

* The default gmin would add about 1.8 pA a reverse-biased junction.
.options gmin=1e-15 method=gear
.temp {{temperature}}

* Cell held in the state, the pin's source swept
{{state}}
* Stored value, from the state-setting transient
{{nodesets}}
.control
set wr_vecnames
set wr_singlescale
set appendwrite
{{alters}}
* Each bias: the operating point, then the small-signal run from a fresh one
{{sweep}}
.endc
.end
