* alder-leak timed stages: {{title}}
* ----------------------------------------------------------------------
* timed_stage.sp  Every stage of a path alone, loaded into libngspice
* ----------------------------------------------------------------------

{{models}}
{{includes}}

* Junction conductance as the characterisation sets it
.options gmin=1e-15
.temp {{temperature}}

* Supply and side-input levels
{{supplies}}
* One stage a case and input edge, each with its own ramp and lumped load
{{stages}}
.end
