# ----------------------------------------------------------------------
# small_wpe.toml  Test scenario of the made-up nokit cells
# ----------------------------------------------------------------------

name = "small_wpe"
description = "Constructed for the cache tests of characterise, one value set a polarity."

[device.nokit_nfet]
kvth0we = 0.004
web = 20.0
wec = 300.0

[device.nokit_pfet]
kvth0we = 0.012
web = 20.0
wec = 300.0

[cell.nokit_inv_1.nmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5

[cell.nokit_inv_1.pmos]
sca = 3.5
scb = 0.003
scc = 6.0e-5
