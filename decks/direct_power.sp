* alder-leak direct power run: {{title}}
* ----------------------------------------------------------------------
* direct_power.sp   Independent ngspice -b run of one arc's supply energy
* ----------------------------------------------------------------------

{{models}}
.include {{netlist}}

* The default gmin would add about 1.8 pA a reverse-biased junction, and the
* trapezoidal method rings on a settled hold.
.options gmin=1e-15 method=gear
.temp {{temperature}}

* Supplies, VPWR and VPB apart
{{supplies}}
* Related pin rises then falls, side pins hold
{{inputs}}
* Cell and load
{{cell}}

.tran {{step}} {{stop}} 0 {{max_step}}

* Related pin's slew
{{slews}}
* Supply charge over each edge window, output at its ends
{{windows}}
* Mean supply current at the end of each hold
{{holds}}
.end
