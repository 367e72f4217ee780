* ----------------------------------------------------------------------
* bsim4_cells.spice  Stand-ins of inv_1 and dlxtp_1 on BSIM4 cards
* ----------------------------------------------------------------------
* Test input written by hand, not the kit's circuits. Every transistor is
* an instance of a device subcircuit named like the kit's, as in the kit's
* netlist, and the latch's two pass devices are special_nfet_01v8.

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 gate_b GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 gate_b GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 D GATE m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X3 D gate_b m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 q_b m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 q_b m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Q q_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 Q q_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X8 Q gate_b m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X9 Q GATE m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
