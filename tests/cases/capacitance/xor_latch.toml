# ----------------------------------------------------------------------
# xor_latch.toml  Made-up latch whose output follows D in every state
# ----------------------------------------------------------------------

cell = "nokit_xor_latch"

storage = '''
latch (IQ, IQ_N) {
    data_in : "D";
    enable : "GATE";
}
'''

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE"
direction = "input"
clock = true

[[pin]]
name = "Q"
direction = "output"
function = "IQ^D"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
