# ----------------------------------------------------------------------
# ring_parts.toml  trial configuration of the drawn parts of the ring
# ----------------------------------------------------------------------
# Kept out of signoff/, which CI runs whole. Built by make layout-parts.

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["ring_bank", "ring_bankslice", "ring_stage", "ring_stage0", "ring_inv",
             "ring_clock", "ring_fine19", "ring_fine18p", "ring_window"]
layout    = "build/layout/{cell}.gds"
schematic = "tests/cases/{cell}.spice"

[[cell]]
name      = "ring_stage0"
schematic = "tests/cases/ring_stage.spice"

[[cell]]
name      = "ring_inv"
schematic = "tests/cases/ring_stage.spice"

[[cell]]
name      = "ring_clock"
schematic = "tests/cases/ring_stage.spice"

[[cell]]
name      = "ring_fine19"
schematic = "tests/cases/ring_fine.spice"

[[cell]]
name      = "ring_fine18p"
schematic = "tests/cases/ring_fine.spice"
