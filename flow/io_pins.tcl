# ----------------------------------------------------------------------------
# io_pins.tcl  Fixed pin places of the routed decoder
# ----------------------------------------------------------------------------
# The macro's routes end on these places, so a new netlist must not move
# them. Each is where the first routed block had it.
place_pin -pin_name {AWAKE} -layer met3 -location {0.4 37.06} -pin_size {0.8 0.3}
place_pin -pin_name {EN} -layer met3 -location {79.6 42.5} -pin_size {0.8 0.3}
place_pin -pin_name {PD} -layer met3 -location {0.4 38.42} -pin_size {0.8 0.3}
place_pin -pin_name {SDET} -layer met2 -location {40.71 0.245} -pin_size {0.14 0.49}
place_pin -pin_name {SEL[0]} -layer met3 -location {79.6 37.06} -pin_size {0.8 0.3}
place_pin -pin_name {SEL[1]} -layer met3 -location {79.6 38.42} -pin_size {0.8 0.3}
place_pin -pin_name {SI1} -layer met3 -location {0.4 39.78} -pin_size {0.8 0.3}
place_pin -pin_name {SI3} -layer met3 -location {79.6 39.78} -pin_size {0.8 0.3}
place_pin -pin_name {SLEEP} -layer met2 -location {39.79 0.245} -pin_size {0.14 0.49}
place_pin -pin_name {SREP} -layer met3 -location {0.4 41.14} -pin_size {0.8 0.3}
place_pin -pin_name {TEST_EN} -layer met3 -location {79.6 41.14} -pin_size {0.8 0.3}
