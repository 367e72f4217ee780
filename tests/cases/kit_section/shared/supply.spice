* supply.spice   Supply of every section
.param supply=1
