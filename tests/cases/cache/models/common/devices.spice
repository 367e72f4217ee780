* devices.spice   Device models of both sections
.model nshort nmos level=1 vto={0.45+vth0_shift}
.model pshort pmos level=1 vto={-0.45-vth0_shift}
