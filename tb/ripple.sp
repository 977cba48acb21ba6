* ----------------------------------------------------------------------------
* ripple.sp  Supply sidebands with 20 MHz ripple on VDD
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
* 50 mV amplitude at 20 MHz; the operating point is taken at the mean
VDD     vdd      0  dc {vdd} sin({vdd} 0.05 20e6)
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- source and load
* -20 dBm available at 4 GHz
VSRC    source   0  dc 0 sin(0 0.0632 4e9)
RSOURCE source   rfin 50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* operating point, checked by the post script before the window is read
op
let stage1 = i(l.xdut.xl2.l1)
let stage2 = i(l.xdut.xl3.l1)
let stage3 = i(l.xdut.xl4.l1)
echo "stage1_a = $&stage1" > ripple_op.cfg
echo "stage2_a = $&stage2" >> ripple_op.cfg
echo "stage3_a = $&stage3" >> ripple_op.cfg

* 10 ns for the coupling networks, then two ripple periods
tran 2p 110n
echo "carrier = 4e9" > ripple.cfg
echo "ripple = 20e6" >> ripple.cfg
echo "window_start = 10e-9" >> ripple.cfg
echo "window_length = 100e-9" >> ripple.cfg
echo "points = 40000" >> ripple.cfg
wrdata ripple.txt v(rfout) v(xdut.xmacro.xs1_g) v(xdut.xmacro.xs2_g) v(xdut.xmacro.xs3_g) v(xdut.xmacro.bias1) v(xdut.xmacro.bias2) v(xdut.xmacro.bias3)
rusage all
.endc
.end
