# ----------------------------------------------------------------------------
# ladder_pulse_core.toml  Example core configuration for the datasheet tests
# ----------------------------------------------------------------------------
include = "signoff/ladder_pulse_core.limits.toml"

[library]
cells     = ["lp_stage1"]
layout    = "build/layout/{cell}.gds"
schematic = "ip/{cell}.spice"
