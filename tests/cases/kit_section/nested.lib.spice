* nested.lib.spice   tt section calling a section of another library

.lib tt
.include tt/load.spice
.lib sections.lib.spice ff
.endl tt
