* Test input written by hand: a latch whose devices name a model that no
* library holds, so ngspice must stop with an error.
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 n1 D VPWR VPB nokit_pfet w=420000u l=150000u
X1 n1 D VGND VNB nokit_nfet w=420000u l=150000u
X2 Q n1 VPWR VPB nokit_pfet w=420000u l=150000u
X3 Q n1 VGND VNB nokit_nfet w=420000u l=150000u
.ends
