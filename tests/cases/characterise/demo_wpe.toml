# ----------------------------------------------------------------------
# demo_wpe.toml  Test scenario for the cache cases of characterise
# ----------------------------------------------------------------------

name = "demo_wpe"
description = "Constructed for the characterisation tests, one value set a polarity."

[device.sky130_fd_pr__nfet_01v8]
kvth0we = 0.004
web = 20.0
wec = 300.0

[device.sky130_fd_pr__special_nfet_01v8]
kvth0we = 0.004
web = 20.0
wec = 300.0

[device.sky130_fd_pr__pfet_01v8_hvt]
kvth0we = 0.012
web = 20.0
wec = 300.0

[cell.sky130_fd_sc_hd__dlxtp_1.nmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5

[cell.sky130_fd_sc_hd__dlxtp_1.pmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5
