* alder-leak direct timing run: {{title}}
* ----------------------------------------------------------------------
* direct_timing.sp  Independent ngspice -b run of support-cell timing
* ----------------------------------------------------------------------

{{models}}
.include {{netlist}}

.options gmin=1e-15
.temp {{temperature}}
{{parameters}}
* Supplies
{{supplies}}
* Related pins ramp up then down, side pins hold
{{inputs}}
* Instances and loads
{{instances}}

.control
set numdgt=12
{{alters}}
{{prints}}
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
.endc
.end
