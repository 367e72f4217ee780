* ----------------------------------------------------------------------
* models.lib  Small model library of the direct-run tests
* ----------------------------------------------------------------------
* Test input written by hand, loaded in milliseconds where the kit's
* library takes seconds. The BSIM4 devices take the kit's device names, so
* a delvto alter names them exactly as it names the kit's.

.lib tt

* Level-1 switches of the resistor cells, with overlap capacitance so the
* transient can step through an edge
.model switch_nmos nmos level=1 vto=0.5  kp=100u is=1e-18 cgso=1n cgdo=1n
.model switch_pmos pmos level=1 vto=-0.5 kp=50u  is=1e-18 cgso=1n cgdo=1n

* BSIM4 cards of the WPE cells. Their off current, about 0.1 pA, is
* subthreshold channel current, so a delvto shift moves it.
.model wpe_nmos nmos level=54 version=4.8 toxe=4n vth0=0.3
.model wpe_pmos pmos level=54 version=4.8 toxe=4n vth0=-0.3

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
msky130_fd_pr__nfet_01v8 d g s b wpe_nmos w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__special_nfet_01v8 d g s b w=1 l=0.15
msky130_fd_pr__special_nfet_01v8 d g s b wpe_nmos w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15
msky130_fd_pr__pfet_01v8_hvt d g s b wpe_pmos w={w*1e-6} l={l*1e-6}
.ends

.endl tt
