# ----------------------------------------------------------------------
# nokit_dlxtp_1.toml  Made-up transparent-high latch
# ----------------------------------------------------------------------

cell = "nokit_dlxtp_1"

storage = '''
latch (IQ, IQ_N) {
    data_in : "D";
    enable : "GATE";
}
'''

# Pins in the order of the when strings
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
