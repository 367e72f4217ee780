* garbled.lib.spice   Sections that fail, each named after its fault

.lib twice
.include tt/load.spice
.endl twice

.lib nested
.include tt/load.spice
.lib inner
.endl inner
.endl nested

.lib mismatched
.include tt/load.spice
.endl other

.lib TWICE
.endl TWICE
