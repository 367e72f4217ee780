* typical.spice   Typical corner factor
.param corner_factor=1.0
