# ladder-pulse

ladder-pulse is a 3.1 to 4.8 GHz driver amplifier for the impulse-radio UWB
body-area transmitter of a wearable patch chip, on SKY130 1.8 V devices. Three
shunt-peaked common-source stages give at least 8 dB of gain with flat group
delay, so that the transmitted pulse keeps its shape. Each peaking inductance is
chosen for flat group delay rather than peak gain. Mirrors set every bias
current from a bench reference, and a test block with a small decoder brings an
envelope detector, its replica or a 1:100 copy of a stage current to one analog
test pin.

```
 RFIN -L1-+-C1-+- M1 -+- R2 -L2- VDD     -Cc2- M2 -+- R3 -L3- VDD   -Cc3- M3 -+- R4 -L4- VDD
          |    |      |                                                    +-C2- RFOUT (50 ohm)
        Csh    +-Cfb--R1 (shunt feedback)                                  +-> detector gate (lp_test)
 IREF -> lp_bias -> BIAS1, BIAS2, BIAS3 (3.3 kohm, 30 pF) -Rb1/Rb2/Rb3-> gates;  IBT -> lp_test tails
 TEST_EN, SEL[1:0] -> lp_decode (sky130_fd_sc_hd) -> EN, one-hot selects -> lp_test mux -> ATEST
```

## Results

The table below gives every row of the specification from the whole sign-off
run `signoff run signoff/ladder_pulse.toml` of 2026-12-22, on the schematic
(transistors with estimated wire loads; no block is drawn yet, so no figure is
extracted and none comes from the model). Worst is the worst value over the
corners tt, ss_hot, ss_cold and ff_cold, at the corner named.

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Average S21, TEST_EN high | 8 dB min | 14.63 dB | 9.93 dB (ss_hot) | met, schematic |
| Average S21, TEST_EN low | 8 dB min | 14.64 dB | 9.94 dB (ss_hot) | met, schematic |
| Worst S11 in band | -7 dB max | -14.2 dB | -12.5 dB (ff_cold) | met, schematic |
| Group-delay variation | 60 ps max | 0.76 ps | 2.71 ps (ff_cold) | met, schematic |
| Least mu, 10 MHz to 30 GHz | 1 min | 1.0001 | 1.0001 (every corner) | met, schematic |
| Stage-1 loop phase margin | 45 deg min | no crossing | no crossing (loop gain peak -4.6 dB, ff_cold) | met, schematic |
| Output 1 dB compression at 4 GHz | -6 dBm min | +1.46 dBm | +0.16 dBm (ss_hot) | met, schematic |
| Supply sidebands, 50 mV at 20 MHz | -30 dBc max | -40.0 dBc | -38.0 dBc (ff_cold) | met, schematic |
| Supply power, test block on | 45 mW max | 37.8 mW | tt only | met, schematic |
| Detector gain error | 3 dB max | 0.16 dB | 0.89 dB (ss_hot) | met, schematic |
| Detector gain error, 8 mismatch samples | 3 dB max | 0.59 dB | tt only | met, schematic |
| Pulse gain, whole IP at tt | 8 dB min | 14.55 dB | tt only | met, schematic |
| Pulse gain, whole IP at every corner | 8 dB min | 14.55 dB | 9.93 dB (ss_hot) | met, schematic |
| Model against transistors | 1 dB max | | | pending: model not built |
| Decoder testbench failures | 0 max | 0 | RTL, no corner | met |
| Decoder outputs unknown | 0 max | 0 | RTL, no corner | met |
| Flow violations and slack | 0 max, 0 ns min | | | pending: flow not built |
| Flatness (stretch) | 1 dB max | 0.41 dB | 1.25 dB (ss_hot) | missed, schematic |
| Worst S22 (stretch) | -10 dB max | -11.2 dB | -10.7 dB (ss_cold) | met, schematic |
| Current copies at ATEST (own row) | 25 % max | 17.6 % | 21.3 % (ss_cold) | met, schematic |

The verdict of that run is SIGNOFF OPEN: every failing item is on the pending
list, signoff/pending, which also lists what is not built yet.

## Quick start

On a machine with the tools below, the first command installs the Python
packages into build/venv, builds the decoder netlist, runs the tests and the
whole sign-off; the second runs the tests alone.

```
bash .ci/run
build/venv/bin/python -m pytest -q tests
```

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| Yosys with read_slang | decoder synthesis to sky130_fd_sc_hd |
| Icarus Verilog | decoder testbench |
| sky130A in $PDK_ROOT | device models and standard cells |
| Python 3.11 with numpy, scikit-rf, matplotlib, pytest | measurement code (requirements.txt) |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file: lp_stage1, lp_stage2, lp_stage3, lp_bias, lp_test, lp_ind, lp_top |
| rtl/ | lp_decode.sv, its Yosys script and the SPICE netlist writer |
| tb/ | benches (sp, loop, p1db, ripple, power, detector, main, detector_curve), design runs in tb/design/, the decoder testbench |
| ladder_pulse/ | measurement code (Touchstone, group delay, mu, sidebands, compression, pulse gain, detector reading, loop gain), the detector curve and plots |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest tests, cases written by the project in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, plots |

`make detector-curve` remakes the detector conversion curve at tt, and
`make plots` remakes the datasheet plots from the last sign-off run.
