* Test input written by hand: a model library whose tt section defines no device, so
* every cell instance fails to expand in ngspice.
.lib tt
.option scale=1e-6
.endl tt
