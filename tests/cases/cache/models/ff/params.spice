* params.spice   Fast parameters
.param vth0_shift=-0.02
.include "../shared/ff_extra.spice"
