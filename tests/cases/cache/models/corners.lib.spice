* corners.lib.spice   Corner sections called from models.lib.spice

.lib typical
.include corners/typical.spice
.endl typical

.lib fast
.include corners/fast.spice
.endl fast
