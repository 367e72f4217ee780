* models.lib.spice   Two-section model library for the cache tests

* typical
.lib tt
* .include never_opened.spice
.include "tt/params.spice"
.inc common/devices.spice
.LIB corners.lib.spice
+ typical
.endl tt

* fast
.lib ff
.include 'ff/params.spice'
.include common/devices.spice
.lib corners.lib.spice fast
.endl ff
