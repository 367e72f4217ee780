# Test input: dfrtp_1 description naming a pin DATA that the kit netlist lacks

cell = "sky130_fd_sc_hd__dfrtp_1"

storage = '''
ff (IQ, IQ_N) {
    clear : "!RESET_B";
    clocked_on : "CLK";
    next_state : "DATA";
}
'''

# Pins in the order of the when strings
[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "DATA"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

# Supply pins
[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"
related_bias_pin = "VNB"

[[pg_pin]]
name = "VNB"
pg_type = "pwell"

[[pg_pin]]
name = "VPB"
pg_type = "nwell"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
related_bias_pin = "VPB"
