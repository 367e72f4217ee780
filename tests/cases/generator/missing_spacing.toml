# ----------------------------------------------------------------------
# missing_spacing.toml  Last cell gives no pMOS spacing
# ----------------------------------------------------------------------

scref = 1.0e-6

[cell.sky130_fd_sc_hd__dfrtp_1]
sc_nmos = 4.2e-7
sc_pmos = 1.8e-7

[cell.sky130_fd_sc_hd__inv_1]
sc_nmos = 4.2e-7

[scenario.demo_first]
description = "Complete scenario."

[scenario.demo_first.device.sky130_fd_pr__nfet_01v8]
kvth0we = 5.07e-3
web     = 370.0
wec     = 3.6e4

[scenario.demo_first.device.sky130_fd_pr__special_nfet_01v8]
kvth0we = 3.67e-3
web     = 300.0
wec     = 2.8e4

[scenario.demo_first.device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 2.4e-3
web     = 200.0
wec     = 2.0e3
