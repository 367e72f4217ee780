* no_tt.lib.spice   tt_mm and ff, no tt

.lib tt_mm
.include tt/load.spice
.endl tt_mm

.lib ff
.include tt/load.spice
.endl ff
