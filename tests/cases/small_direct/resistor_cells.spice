* ----------------------------------------------------------------------
* resistor_cells.spice  Stand-ins of inv_1 and dlxtp_1 with set leakage
* ----------------------------------------------------------------------
* Test input written by hand, not the kit's circuits. Level-1 switches set
* the logic and draw no current when off, so a state draws the power of
* its resistors alone:
*   VPWR to VGND 18G     1.8^2 / 18G  = 0.18 nW
*   VPB to VNB 1.8G      1.8^2 / 1.8G = 1.80 nW
*   output to VGND 18G   0.18 nW with the output high, none with it low
* Output high 2.16 nW (VPB share 83.3 %), output low 1.98 nW (90.9 %).

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
M0 Y A VGND VNB switch_nmos w=1u l=1u
M1 Y A VPWR VPB switch_pmos w=2u l=1u
C0 Y VGND 1f
R0 VPWR VGND 18g
R1 VPB VNB 1.8g
R2 Y VGND 18g
.ends

.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
* GATE inverted
M0 gate_b GATE VGND VNB switch_nmos w=1u l=1u
M1 gate_b GATE VPWR VPB switch_pmos w=2u l=1u
* Input pass gate, open while GATE is high
M2 D GATE m VNB switch_nmos w=1u l=1u
M3 D gate_b m VPB switch_pmos w=2u l=1u
* Storage and output inverters
M4 q_b m VGND VNB switch_nmos w=1u l=1u
M5 q_b m VPWR VPB switch_pmos w=2u l=1u
M6 Q q_b VGND VNB switch_nmos w=1u l=1u
M7 Q q_b VPWR VPB switch_pmos w=2u l=1u
* Feedback pass gate, open while GATE is low
M8 Q gate_b m VNB switch_nmos w=1u l=1u
M9 Q GATE m VPB switch_pmos w=2u l=1u
C0 gate_b VGND 1f
C1 m VGND 1f
C2 q_b VGND 1f
C3 Q VGND 1f
R0 VPWR VGND 18g
R1 VPB VNB 1.8g
R2 Q VGND 18g
.ends
