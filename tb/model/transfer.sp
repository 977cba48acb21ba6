* ----------------------------------------------------------------------------
* transfer.sp  Drain current against forced gate voltage, each stage
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* A source forces one gate at a time through RFn, which is 1 Tohm until its
* sweep, so the other stages keep the bias that lp_bias gives them. The
* drain current is read across the load resistor (LD less D over R).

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
RSOURCE rfin     0  50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

* ---------------------------------------------------------------- gate forcing
VF1  f1  0  dc 0
RF1  f1  xdut.xmacro.xs1.g  1e12
VF2  f2  0  dc 0
RF2  f2  xdut.xmacro.xs2.g  1e12
VF3  f3  0  dc 0
RF3  f3  xdut.xmacro.xs3.g  1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* stage 1
op
let low = v(xdut.xmacro.xs1.g) - 0.6
let high = v(xdut.xmacro.xs1.g) + 0.6
alter rf1 = 1e-3
dc vf1 $&low $&high 0.02
wrdata transfer_1.txt v(xdut.xmacro.xs1.g) v(xdut.xmacro.d1) v(xdut.ld1)
alter rf1 = 1e12

* stage 2
op
let low = v(xdut.xmacro.xs2.g) - 0.6
let high = v(xdut.xmacro.xs2.g) + 0.6
alter rf2 = 1e-3
dc vf2 $&low $&high 0.02
wrdata transfer_2.txt v(xdut.xmacro.xs2.g) v(xdut.xmacro.d2) v(xdut.ld2)
alter rf2 = 1e12

* stage 3
op
let low = v(xdut.xmacro.xs3.g) - 0.6
let high = v(xdut.xmacro.xs3.g) + 0.6
alter rf3 = 1e-3
dc vf3 $&low $&high 0.02
wrdata transfer_3.txt v(xdut.xmacro.xs3.g) v(xdut.xmacro.d3) v(xdut.ld3)
.endc
.end
