# ladder_pulse.limits.toml  Example limits for the datasheet tests

kind = "models"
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

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -20
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.89
temp    = -20
res     = "high"
cap     = "high"

[[spec]]
name   = "s21_avg_test_on"
figure = "sp.s21_avg_on_db"
min    = 8
unit   = "dB"
about  = "average S21 over 3.1 to 4.8 GHz, TEST_EN high"

[[spec]]
name   = "s11_max"
figure = "sp.s11_max_db"
max    = -7
unit   = "dB"
about  = "worst S11 over 3.1 to 4.8 GHz, TEST_EN high and low"

[[spec]]
name   = "stage1_loop_phase_margin"
figure = "loop.phase_margin_deg"
min    = 45
unit   = "deg"
about  = "phase margin of the stage-1 shunt-feedback loop"

[[spec]]
name    = "flatness"
figure  = "sp.flatness_db"
max     = 1
unit    = "dB"
stretch = true
about   = "peak-to-peak S21 over 3.1 to 4.8 GHz"

[[spec]]
name    = "s22_max"
figure  = "sp.s22_max_db"
max     = -10
unit    = "dB"
stretch = true
about   = "worst S22 over 3.1 to 4.8 GHz"

[[spec]]
name   = "supply_sidebands"
figure = "ripple.sideband_max_dbc"
max    = -30
unit   = "dBc"
about  = "worse of the two sidebands at 4 GHz +/- 20 MHz"

[[spec]]
name    = "supply_power"
figure  = "power.supply_mw"
max     = 45
unit    = "mW"
corners = ["tt"]
reason  = "typical only"
about   = "VDD power with the test block on"

[[spec]]
name   = "detector_gain_error"
figure = "detector.gain_error_db"
max    = 3
unit   = "dB"
about  = "detector-minus-replica gain reading against S21 at 4 GHz"

[[spec]]
name    = "detector_gain_error_mismatch"
figure  = "detector.gain_error_db"
max     = 3
unit    = "dB"
samples = 2
corners = ["tt"]
reason  = "mismatch at typical"
about   = "as detector_gain_error, over mismatch samples"

[[spec]]
name   = "pulse_gain_corners"
figure = "main.pulse_gain_db"
min    = 8
unit   = "dB"
about  = "whole IP from supply ramp, Gaussian pulse at 3.95 GHz"

[[spec]]
name   = "model_agreement"
figure = "model.s21_avg_error_db"
max    = 1
unit   = "dB"
about  = "model average S21 against the transistors, absolute difference"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
reason  = "no process corner"
about   = "self-checking testbench of the test decoder"

[[spec]]
name    = "flow_violations"
figure  = "flow.violations"
max     = 0
corners = ["tt"]
reason  = "the flow times its own corners"
about   = "routing and DRC violations of the stock flow"

[[spec]]
name   = "power_down_current"
figure = "sleep.vdd_current_ua"
max    = 1
unit   = "uA"
about  = "VDD current with PD high and IREF flowing"

[[spec]]
name   = "wake_up_time"
figure = "wake.wake_time_ns"
max    = 1000
unit   = "ns"
about  = "PD falling to the RFOUT amplitude within 1 dB of its settled value"
