* params.spice   Typical parameters
.param vth0_shift=0
.include "../shared/tt_extra.spice"
.include ../common/devices.spice
