# ----------------------------------------------------------------------------
# ladder_pulse.toml  Example sign-off configuration for the datasheet tests
# ----------------------------------------------------------------------------
include = "signoff/ladder_pulse.limits.toml"

[library]
cells     = ["lp_bias", "lp_test"]
schematic = "ip/{cell}.spice"

[[cell]]
name      = "lp_stage1"
schematic = "ip/lp_stage1.spice"
layout    = "build/layout/lp_stage1.gds"
extracted = "build/merged/lp_stage1.spice"

[[spec]]
name   = "copy_currents"
figure = "copy.copy_error_pct"
max    = 5
unit   = "%"
about  = "worst error of the stage-1 and stage-3 copies at ATEST"
