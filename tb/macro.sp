lp_macro S-parameter bench
* ----------------------------------------------------------------------------
* macro.sp  Extracted macro with its inductors, S-parameters
* ----------------------------------------------------------------------------
.include ip/lp_ind.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd       0  {vdd}
* the pad and the bench's cable
IREF    0 iref       dc 50u
CIREF   iref      0  20p
VPD     pd_src    0  dc 0
RPD     pd_src    pd 1k
VTEST   test_src  0  dc 0
RTEST   test_src  test_en 1k
RSEL1   sel1      0  1k
RSEL0   sel0      0  1k
RATEST  atest     0  10meg
CATEST  atest     0  2p

* ---------------------------------------------------------------- macro and inductors
XL1     rfin vin  lp_ind l=2.5n
XL2     vdd  ld1  lp_ind l=2.2n
XL3     vdd  ld2  lp_ind l=5.0n
XL4     vdd  ld3  lp_ind l=2.2n
XDUT    vin ld1 ld2 ld3 rfout vdd 0 iref test_en sel1 sel0 pd atest lp_macro

* ---------------------------------------------------------------- ports
VIN     rfin      0  dc 0 ac 1 portnum 1 z0 50
VOUT    rfout     0  dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
sp lin 701 1e9 8e9
let Rbase = 50
wrs2p macro.s2p
.endc
.end
