* missing_include.lib.spice   tt section including a file that is not there

.lib tt
.include tt/nokit.spice
.endl tt
