# ----------------------------------------------------------------------
# nand2.toml  Two-input NAND description for the arc tests
# ----------------------------------------------------------------------

cell = "case_nand2"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "B"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!(A&B)"

[[pg_pin]]
name = "VGND"
pg_type = "primary_ground"

[[pg_pin]]
name = "VNB"
pg_type = "pwell"

[[pg_pin]]
name = "VPB"
pg_type = "nwell"

[[pg_pin]]
name = "VPWR"
pg_type = "primary_power"
