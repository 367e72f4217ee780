* unterminated.lib.spice   tt section without its .endl

.lib tt
.include tt/load.spice
