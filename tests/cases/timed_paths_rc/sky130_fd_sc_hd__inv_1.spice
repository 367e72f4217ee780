* Test input written by hand: an RC stand-in for inv_1, whose delay is known by hand.
* A comparator at half the supply switches the drive, and 20 kohm takes it to the output,
* so a stage's 50 % delay into a load C is ln 2 * 20 kohm * C whatever its input ramp
* (27.73 ps into the next stage's 2 fF) and its 20 % to 80 % slew is ln 4 * 20 kohm * C.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
* Gain of 500 a volt, so the switch is over within a few mV of the middle
bswitch drive VGND v = v(VPWR, VGND) * 0.5 * (1 - tanh(500 * (v(A, VGND) - 0.5 * v(VPWR, VGND))))
rout drive Y 20k
cin A VGND 2f
.ends sky130_fd_sc_hd__inv_1
