# ----------------------------------------------------------------------
# ring_bank.toml  trial configuration of one drawn band bank
# ----------------------------------------------------------------------
# Kept out of signoff/, which CI runs whole. Built by make layout-bank.

kind = "analog"
kit  = "ihp-sg13g2"

[library]
cells     = ["ring_bank"]
layout    = "build/layout/{cell}.gds"
schematic = "tests/cases/{cell}.spice"
