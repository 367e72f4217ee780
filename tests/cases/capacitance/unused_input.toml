# ----------------------------------------------------------------------
# unused_input.toml  Made-up buffer with an input its function ignores
# ----------------------------------------------------------------------

cell = "nokit_unused_input"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "B"
direction = "input"

[[pin]]
name = "X"
direction = "output"
function = "A"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
