* alder-leak timed path: {{title}}
* ----------------------------------------------------------------------
* timed_path.sp   Whole support-cell path in ngspice -b, every case
* ----------------------------------------------------------------------

{{models}}
{{includes}}

* Junction conductance as the characterisation sets it
.options gmin=1e-15
.temp {{temperature}}

* Supply and side-input levels
{{supplies}}
* One copy of the path a case, the input rising and then falling
{{copies}}
.control
set wr_vecnames
set wr_singlescale
tran {{step}} {{stop}} 0 {{step}}
wrdata {{output}} {{vectors}}
.endc
.end
