# ----------------------------------------------------------------------
# single_state.toml  Made-up latch with one state at D high
# ----------------------------------------------------------------------

cell = "nokit_single_state"

# D high forces IQ high, so exactly one state has D high
storage = '''
latch (IQ, IQ_N) {
    data_in : "D";
    enable : "D";
}
'''

[[pin]]
name = "D"
direction = "input"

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
