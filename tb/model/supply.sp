* ----------------------------------------------------------------------------
* supply.sp  Ripple transfer from VDD to each gate and drain
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  dc {vdd} ac 1
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- source and load
RSOURCE rfin     0  50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 100 1e6 100e6
wrdata supply.txt v(xdut.xmacro.xs1.g) v(xdut.xmacro.d1) v(xdut.xmacro.xs2.g) v(xdut.xmacro.d2) v(xdut.xmacro.xs3.g) v(xdut.xmacro.d3)
.endc
.end
