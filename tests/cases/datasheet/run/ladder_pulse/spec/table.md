| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| average S21 over 3.1 to 4.8 GHz, TEST_EN high | at least 8 | 10.887 | dB | ss_hot | 10.887 | 18.589 | met on the schematic |
| worst S11 over 3.1 to 4.8 GHz, TEST_EN high and low | at most -7 | -6.52 | dB | ff_cold | -12.182 | -6.52 | missed on the schematic |
| phase margin of the stage-1 shunt-feedback loop | at least 45 | 180 | deg | tt | 180 | 180 | met on the schematic |
| peak-to-peak S21 over 3.1 to 4.8 GHz | at most 1 | 1.3662 | dB | ss_cold | 0.75783 | 1.3662 | missed on the schematic (stretch) |
| worst S22 over 3.1 to 4.8 GHz | at most -10 | -10.146 | dB | ss_cold | -10.566 | -10.146 | met on the schematic (stretch) |
| worse of the two sidebands at 4 GHz +/- 20 MHz | at most -30 | -38.248 | dBc | ff_cold | -40.758 | -38.248 | met on the schematic |
| VDD power with the test block on | at most 45 | 37.691 | mW | tt | 37.691 | 37.691 | met on the schematic |
| detector-minus-replica gain reading against S21 at 4 GHz | at most 3 |  | dB |  |  |  | not measured |
| as detector_gain_error, over mismatch samples | at most 3 | 0.31 | dB | tt sample 2 | 0.05 | 0.31 | met on the schematic |
| whole IP from supply ramp, Gaussian pulse at 3.95 GHz | at least 8 | 10.919 | dB | ss_hot | 10.919 | 18.465 | met on the schematic |
| model average S21 against the transistors, absolute difference | at most 1 |  | dB |  |  |  | not measured |
| self-checking testbench of the test decoder | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing and DRC violations of the stock flow | at most 0 |  |  |  |  |  | not measured |
| VDD current with PD high and IREF flowing | at most 1 | 0.0059 | uA | tt | 0.0048 | 0.0059 | met on the schematic |
| PD falling to the RFOUT amplitude within 1 dB of its settled value | at most 1000 | 367.22 | ns | ss_cold | 270.99 | 367.22 | met on the schematic |
| worst error of the stage-1 and stage-3 copies at ATEST | at most 5 | 3.702 | % | ss_hot | 2.4386 | 3.702 | met on the schematic |
