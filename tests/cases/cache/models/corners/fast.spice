* fast.spice   Fast corner factor
.param corner_factor=1.2
