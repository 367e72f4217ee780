# ----------------------------------------------------------------------
# direct_p3.toml  Scenario for the direct-run and WPE hand check tests
# ----------------------------------------------------------------------
# Constructed, since no open kit ships WPE parameters. The pMOS shift is
# about three times the nMOS shift: 43.44 mV for inv_1's hvt pMOS X1 and
# 14.31 mV for its nMOS X0.

name = "direct_p3"
description = "Constructed test scenario, pMOS shifted about three times the nMOS."

[device.sky130_fd_pr__nfet_01v8]
kvth0we = 0.004
web     = 20.0
wec     = 300.0

[device.sky130_fd_pr__special_nfet_01v8]
kvth0we = 0.005
web     = 15.0
wec     = 250.0

[device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 0.012
web     = 25.0
wec     = 400.0

[cell.sky130_fd_sc_hd__inv_1.nmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5

[cell.sky130_fd_sc_hd__inv_1.transistor.X1]
sca = 3.5
scb = 0.004
scc = 5.0e-5

[cell.sky130_fd_sc_hd__dlxtp_1.nmos]
sca = 3.2
scb = 0.0025
scc = 5.0e-5

[cell.sky130_fd_sc_hd__dlxtp_1.pmos]
sca = 3.3
scb = 0.0035
scc = 4.5e-5

[cell.sky130_fd_sc_hd__dfrtp_1.nmos]
sca = 3.4
scb = 0.0028
scc = 5.5e-5

[cell.sky130_fd_sc_hd__dfrtp_1.pmos]
sca = 3.4
scb = 0.0038
scc = 4.8e-5

[cell.sky130_fd_sc_hd__dfrtp_1.transistor.X19]
sca = 2.9
scb = 0.0022
scc = 4.0e-5
