* ----------------------------------------------------------------------------
* sp.sp  S-parameters of the whole IP, test block on and off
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

* test block on
sp lin 701 1e9 8e9
let Rbase = 50
wrs2p band_on.s2p
let re_zin = real(50 * (1 + S_1_1) / (1 - S_1_1))
meas sp re_zin_3g1 find re_zin at=3.1e9
meas sp re_zin_4g0 find re_zin at=4.0e9
meas sp re_zin_4g8 find re_zin at=4.8e9
sp dec 50 3e6 30e9
let Rbase = 50
wrs2p mu_on.s2p

* test block off
alter VTEST dc = 0
sp lin 701 1e9 8e9
let Rbase = 50
wrs2p band_off.s2p
sp dec 50 3e6 30e9
let Rbase = 50
wrs2p mu_off.s2p
.endc
.end
