* Test input written by hand: the model library of the RC stand-in, whose tt section is empty
* because the stand-in uses no device model.
.lib tt
.endl tt
