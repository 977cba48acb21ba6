# ladder_pulse_core.limits.toml  Example core limits for the datasheet tests

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "core_s21_avg"
figure = "core.s21_avg_db"
min    = 8
unit   = "dB"
about  = "average S21 over 3.1 to 4.8 GHz of the three extracted stages"
