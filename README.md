# ladder-pulse

ladder-pulse is a 3.1 to 4.8 GHz driver amplifier for the impulse-radio UWB
body-area transmitter of a wearable patch chip, on SKY130 1.8 V devices. Three
shunt-peaked common-source stages give at least 8 dB of gain with flat group
delay, so that the transmitted pulse keeps its shape. Each peaking inductance is
chosen for flat group delay rather than peak gain. Mirrors set every bias
current from a bench reference, and a test block with a small decoder brings an
envelope detector, its replica or a 1:100 copy of a stage current to one analog
test pin. The transmitter sleeps between bursts, so a pin PD powers the IP
down to leakage and brings the gain back within a defined wake-up time.

```
 RFIN -L1-+-C1-+- M1 -+- R2 -L2- VDD     -Cc2- M2 -+- R3 -L3- VDD   -Cc3- M3 -+- R4 -L4- VDD
          |    |      |                                                    +-C2- RFOUT (50 ohm)
        Csh    +-Cfb--R1 (shunt feedback)                                  +-> detector gate (lp_test)
 IREF -> lp_bias -> BIAS1, BIAS2, BIAS3 (3.3 kohm, 10.5 pF) -Rb1/Rb2/Rb3-> gates;  IBT -> lp_test tails
 TEST_EN, SEL[1:0], PD -> lp_decode (sky130_fd_sc_hd) -> EN, one-hot selects -> lp_test mux -> ATEST
                          PD -> lp_decode -> SLEEP, AWAKE -> lp_bias power-down switches
 Rbl (3 kohm) from the stage-1 input and from RFOUT to VSS
 copy of M1: four M1 fingers held at D1 by a loop in lp_test, divided 4:1 by PMOS and NMOS mirrors, 1:100 into ATEST
 copy of M3: one M3 finger held at D3 by its loop, 1:100 into ATEST
 lp_macro: every block above but L1 to L4, drawn as one cell (views/lp_macro.lef); lp_top is lp_macro with L1 to L4
```

## Pins

The IP has the pins below; the datasheet (doc/datasheet.rst, section 2) gives
their levels.

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC blocked, 3 kohm bleed to VSS |
| RFOUT | output | 50 ohm RF output through the series MIM C2 |
| VDD, VSS | supply | 1.71 to 1.89 V, ground and substrate |
| IREF | input | 50 uA reference current into the pin |
| TEST_EN | input | high turns the test block on |
| SEL1, SEL0 | input | ATEST source: 00 detector, 01 replica, 10 stage-1 copy, 11 stage-3 copy |
| PD | input | high powers the IP down, low runs it |
| ATEST | analog | detector or replica voltage, or a 1:100 stage current into the pin, held at 1.55 to 1.7 V |

While PD is high the bias block holds every RF gate at VSS, EN and every
select are low, ATEST is high impedance, and the IREF pin keeps its voltage,
because the reference leg still carries IREF.

## Results

The table below is written by `make datasheet` from the last whole sign-off
run, `signoff run signoff/ladder_pulse.toml`, and agrees with the datasheet
(doc/datasheet.rst, which names the run and its date). Every bench through
lp_top simulates the flat extraction of the drawn macro lp_macro (Magic,
capacitance only, fingers folded by `make merged`), which holds the three
stages, lp_bias, lp_test, the routed decoder and the routes between them.
Only the four inductors of lp_ind are simulated as written, and signoff
marks the decoder's kit cells "simulated from the SPICE netlist" for that
reason. The model rows come from the stage model, whose parameters are read
at each corner from block simulations of each stage's own extraction.
Worst is the worst value over the corners tt, ss_hot, ss_cold and ff_cold,
at the corner named.

<!-- results: written by make datasheet from the last sign-off run -->
| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Average S21, 3.1 to 4.8 GHz, TEST_EN high | min 8 dB | 14.92 dB | 10.78 dB (ss_hot) | met, extracted |
| Average S21, 3.1 to 4.8 GHz, TEST_EN low | min 8 dB | 14.93 dB | 10.80 dB (ss_hot) | met, extracted |
| Worst S11, 3.1 to 4.8 GHz | max -7 dB | -10.98 dB | -9.78 dB (ff_cold) | met, extracted |
| Group-delay variation, half peak to peak | max 60 ps | 4.29 ps | 5.35 ps (ff_cold) | met, extracted |
| Least mu factor, 10 MHz to 30 GHz | min 1 | 1.0346 | 1.0308 (ff_cold) | met, extracted |
| Stage-1 feedback loop phase margin | min 45 deg | no crossing | no crossing (tt) | met, extracted |
| Flatness of S21, peak to peak | max 1 dB | 0.92 dB | 1.44 dB (ss_cold) | missed (stretch), extracted |
| Worst S22, 3.1 to 4.8 GHz | max -10 dB | -9.85 dB | -9.64 dB (ss_cold) | missed (stretch), extracted |
| Output 1 dB compression point at 4 GHz | min -6 dBm | 2.15 dBm | 1.07 dBm (ss_hot) | met, extracted |
| Supply sidebands, 50 mV ripple at 20 MHz | max -30 dBc | -39.4 dBc | -38.0 dBc (ff_cold) | met, extracted |
| VDD power, test block on | max 45 mW | 38.0 mW | 38.0 mW (tt) | met, extracted |
| Detector gain error at -20 dBm | max 3 dB | 0.06 dB | 0.79 dB (ss_hot) | met, extracted |
| Detector gain error, mismatch samples | max 3 dB | 0.16 dB (mean) | 0.55 dB (tt sample 2) | met, extracted |
| Pulse gain, Gaussian pulse, tt row | min 8 dB | 14.89 dB | 14.89 dB (tt) | met, extracted |
| Pulse gain, Gaussian pulse, every corner | min 8 dB | 14.89 dB | 10.82 dB (ss_hot) | met, extracted |
| Model against transistors, average S21 | max 1 dB | 0.06 dB | 0.07 dB (ff_cold) | met, model |
| Decoder testbench failures | max 0 | 0 | 0 (tt) | met, RTL |
| Decoder outputs unknown, TEST_EN low | max 0 | 0 | 0 (tt) | met, RTL |
| Decoder flow routing and DRC violations | max 0 | 0 | 0 (tt) | met, flow |
| Decoder slack, slow corner | min 0 | 1.7554 | 1.7554 (tt) | met, flow |
| Decoder slack, fast corner | min 0 | 0.9341 | 0.9341 (tt) | met, flow |
| VDD current asleep, PD high | max 1 uA | 0.0083 uA | 0.0085 uA (ss_hot) | met, extracted |
| Wake-up time, PD falling to gain within 1 dB | max 1000 ns | 330.6 ns | 390.0 ns (ss_cold) | met, extracted |
| Current copy error at ATEST | max 5 % | 0.20 % | 1.05 % (ss_cold) | met, extracted |
| Current copy error, mismatch samples | max 20 % | 3.42 % (mean) | 5.37 % (tt sample 4) | met, extracted |
| Copy loop phase margin | min 45 deg | 76.2 deg | 76.1 deg (ss_hot) | met, extracted |
| Average S21 over 3.1 to 4.8 GHz of the stage model, parameters from block simulations | min 8 dB | 15.02 dB | 10.83 dB (ss_hot) | met, model |
| Drawn core average S21, 3.1 to 4.8 GHz | min 8 dB | 14.92 dB | 10.76 dB (ss_hot) | met, extracted |
| Bias block wake-up, stage currents within 5 % | max 1000 ns | 384.7 ns | 445.7 ns (ss_cold) | met, extracted |
| Average S21 over 3.1 to 4.8 GHz of the extracted macro alone (stages, bias and test blocks, decoder and the routes between them) with the four lumped inductors of Q 8, IREF 50 uA with 20 pF on its pin, PD and TEST_EN low through 1 kohm, 50 ohm source and load | min 8 dB | 14.93 dB | 10.80 dB (ss_hot) | met, extracted |
| Test block SENSE amplitude reading error | max 3 dB | 0.15 dB | 1.14 dB (ss_hot) | met, extracted |
<!-- end of results -->

The verdict of that run is SIGNOFF PASS: every binding row is met, the
pending list is empty and every planted fault is caught. Decoder slacks and
the wake-up time are in ns. The stage-1 current copy averages four fingers
of M1 and divides their sum by four in PMOS and NMOS mirrors, so its
mismatch (6.1 % sigma over 40 samples) holds the 20 % of the project's own
row by design. The stretch rows for flatness and S22 are missed.

Each drawn block also has a sign-off of its own, with DRC, LVS, extraction
and one row on that block alone, and a planted layout fault that fails its
LVS:

| Configuration | Cells | Row |
|---|---|---|
| signoff/ladder_pulse_core.toml | lp_stage1, lp_stage2, lp_stage3 | average S21 of the drawn stages with their inductors and lp_bias, at least 8 dB |
| signoff/lp_bias.toml | lp_bias | wake-up of the three stage currents to within 5 % after AWAKE rises, at most 1000 ns |
| signoff/lp_test.toml | lp_test | SENSE amplitude read through the block's own curve, within 3 dB |
| signoff/lp_macro.toml | lp_macro | average S21 of the extracted macro with its four inductors, at least 8 dB, with its LEF (views/lp_macro.lef) |

Their figures are in the table above, and cell sizes and areas in the
datasheet, section 9.

## Quick start

On a machine with the tools below, each of these two commands works on its
own in a fresh clone. The first runs the main job: it sets up the Python
packages in build/venv, routes the decoder and writes its netlist, draws and
extracts the five analog cells and the macro, runs the whole IP at tt from a supply ramp with a Gaussian pulse,
prints its figures and writes build/main/pulse.png. The second passes the
tests: it installs what CI needs, builds everything, runs the test command
`make test` and then the whole sign-off of every configuration.

```
make main
bash .ci/run
```

Other targets: `make layout` (the five cells' GDS into build/layout; `make macro`
draws, extracts and folds the macro),
`make drc`, `make lvs` and `make extract` (the sign-off command on every
drawn cell), `make lef` (the macro's LEF abstract into build/lef),
`make layout-plots`, `make detector-curve`, `make test-curve` (the test
block's own curve at tt), `make plots`, `make wake-plot`
(the wake-up curves of the last sign-off run), `make flow` (the PNG of the
decoder's routed block; `make all` runs the stock OpenROAD flow once into
build/flow), `make records` (the model's long records at the four corners
into doc/records, with their plots) and `make datasheet` (doc/datasheet.rst
and the results table above, from the last sign-off run and the model).

## Required tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| Magic 8.3 | drawing the analog cells with the kit's device generators |
| KLayout's Python module ($PYTHON_EXE) | layout pictures |
| Yosys with read_slang | decoder synthesis inside the stock flow |
| Icarus Verilog | decoder testbench on the RTL and on the routed netlist |
| OpenROAD-flow-scripts in $FLOW_HOME, with OpenROAD and KLayout | decoder place and route on sky130hd |
| sky130A in $PDK_ROOT | device models and standard cells |
| Python 3.11 with numpy, scikit-rf, matplotlib, pytest | measurement code (requirements.txt) |

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file: lp_stage1, lp_stage2, lp_stage3, lp_bias, lp_test, lp_ind, lp_core, lp_routes (route estimates for the benches that wire blocks without the macro), lp_macro, lp_top |
| layout/ | the Magic driver and one script a drawn cell (the three stages, lp_bias, lp_test, the macro lp_macro), the LEF script, the finger-folding script and the layout plot script |
| rtl/ | lp_decode.sv and the SPICE netlist writer, which reads the flow's final netlist |
| views/ | lp_macro.lef, the macro's LEF abstract (generated by `make lef`) |
| tb/ | benches (sp, loop, p1db, ripple, power, sleep, wake, detector, copy, copy_loop, main, core, bias, test, detector_curve, test_curve), the model's block decks in tb/model/, design runs in tb/design/, the decoder testbench |
| ladder_pulse/ | measurement code (Touchstone, group delay, mu, sidebands, compression, pulse gain, detector reading, loop gain, noise, flow reports, wake-up time, bias wake-up), the stage model and its bench, the long records, the datasheet generator, the detector and test-block curves and plots |
| flow/ | the decoder's stock-flow script, its settings, SDC and per-corner slack script |
| signoff/ | the configurations (whole IP, drawn core, bias block, test block, macro), the copies of the locked limits, the pending list |
| tests/ | pytest tests, cases written by the project in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet (generated), design review, design notes, plots, the model's long records in doc/records/ |

`make detector-curve` remakes the detector conversion curve at tt, `make
test-curve` the test block's own curve at tt, and `make plots` remakes the datasheet plots from the last sign-off run.
