* ff_extra.spice   Fast mobility factor
.param mobility_factor=1.1
