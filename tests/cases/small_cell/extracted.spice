* ----------------------------------------------------------------------
* extracted.spice  nokit cells as an extraction would list them
* ----------------------------------------------------------------------

* Devices in another order and with drain and source swapped, so the device
* map pairs them by type, size and nets
.subckt nokit_inv_1 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB nokit_pfet ad=0.17 pd=1.8 as=0.17 ps=1.8 w=0.63 l=0.15
X1 Y A VGND VNB nokit_nfet ad=0.11 pd=1.4 as=0.11 ps=1.4 w=0.42 l=0.15
R0 VPWR VGND 1meg
C0 A VGND 1p
.ends nokit_inv_1
