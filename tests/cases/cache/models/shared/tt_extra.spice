* tt_extra.spice   Typical mobility factor
.param mobility_factor=1.0
