* ----------------------------------------------------------------------------
* core.sp  Drawn stages with their inductors and bias, S-parameters
* ----------------------------------------------------------------------------
.include ip/lp_core.spice
.include ip/lp_bias.spice

* ---------------------------------------------------------------- supply and bias
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VEN     en       0  dc 0
VSLEEP  sleep    0  dc 0
VAWAKE  awake    0  {vdd}
VCOPY   icopy    0  dc 1.5

XBIAS   iref bias1 bias2 bias3 ibt en sleep awake vdd 0         lp_bias
XCORE   rfin rfout vdd 0 bias1 bias2 bias3 icopy icopy dref d1 d1 d3 lp_core

* detector gate of the test block
CSENSE  d3       0  20f

* ---------------------------------------------------------------- ports
VIN     rfin     0  dc 0 ac 1 portnum 1 z0 50
VOUT    rfout    0  dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 701 1e9 8e9
let Rbase = 50
wrs2p core.s2p
.endc
.end
