* load.spice   Load resistance of the tt section
.param load=1k
