* ----------------------------------------------------------------------
* models.lib.spice  BSIM4 devices of the made-up nokit cells
* ----------------------------------------------------------------------

* Level 54, because the scenario alters delvto, which level 1 lacks. The pMOS
* instance carries a delvto of its own, so a nominal read differs from zero.
.lib tt
.option scale=1e-6
.model nokit_nmos nmos level=54 version=4.5 toxe=4e-9 vth0=0.6
.model nokit_pmos pmos level=54 version=4.5 toxe=4e-9 vth0=-0.6

.subckt nokit_nfet d g s b w=1 l=1
mnokit_nfet d g s b nokit_nmos w={w} l={l}
.ends nokit_nfet

.subckt nokit_pfet d g s b w=1 l=1
mnokit_pfet d g s b nokit_pmos w={w} l={l} delvto=-0.02
.ends nokit_pfet
.endl tt
