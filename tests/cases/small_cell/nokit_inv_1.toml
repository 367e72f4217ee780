# ----------------------------------------------------------------------
# nokit_inv_1.toml  Made-up inverter for the cache and check tests
# ----------------------------------------------------------------------

cell = "nokit_inv_1"

# Pins in the order of the when strings
[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!A"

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
