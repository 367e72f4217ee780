* sections.lib.spice   tt_mm ahead of tt, ff after it

* Includes of tt_mm and ff name no file, because only the tt section may be read
.lib tt_mm
.include tt_mm/nokit.spice
.endl tt_mm

.lib tt
.param scale=2
.include "tt/load.spice"
.inc 'shared/supply.spice'
.endl tt

.lib ff
.include ff/nokit.spice
.endl ff
