* ----------------------------------------------------------------------
* cells.spice  Made-up nokit cells in the kit netlist's form
* ----------------------------------------------------------------------

* R0 and C0 set the leakage and the capacitance of A, the devices adding
* little to either
.subckt nokit_inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB nokit_nfet w=0.42 l=0.15
X1 VPWR A Y VPB nokit_pfet w=0.63 l=0.15
R0 VPWR VGND 1meg
C0 A VGND 1p
.ends

* Transparent while GATE is high: D through an inverter and a transmission
* gate to m, then Q = !m. While GATE is low, !Q feeds m through a second
* transmission gate. C0 sets the capacitance of D.
.subckt nokit_dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 gn GATE VGND VNB nokit_nfet w=0.42 l=0.15
X1 gn GATE VPWR VPB nokit_pfet w=0.42 l=0.15
X2 dn D VGND VNB nokit_nfet w=0.42 l=0.15
X3 dn D VPWR VPB nokit_pfet w=0.42 l=0.15
X4 dn GATE m VNB nokit_nfet w=0.42 l=0.15
X5 dn gn m VPB nokit_pfet w=0.42 l=0.15
X6 Q m VGND VNB nokit_nfet w=0.42 l=0.15
X7 Q m VPWR VPB nokit_pfet w=0.42 l=0.15
X8 fb Q VGND VNB nokit_nfet w=0.42 l=0.15
X9 fb Q VPWR VPB nokit_pfet w=0.42 l=0.15
X10 fb gn m VNB nokit_nfet w=0.42 l=0.15
X11 fb GATE m VPB nokit_pfet w=0.42 l=0.15
C0 D VGND 1p
.ends
