* ----------------------------------------------------------------------------
* sparams.sp  Transistor S-parameters beside the model, test block on
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- ports
VIN     rfin     0  dc 0 ac 1 portnum 1 z0 50
VOUT    rfout    0  dc 0 ac 1 portnum 2 z0 50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
sp lin 701 1e9 8e9
let Rbase = 50
wrs2p band_on.s2p
.endc
.end
