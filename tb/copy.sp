* ----------------------------------------------------------------------------
* copy.sp  Stage current copies at ATEST over the tester's hold range
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VTEST   test_en  0  dc {vdd}
VSEL1   sel1     0  dc {vdd}
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0

* ---------------------------------------------------------------- tester on ATEST
VHOLD   atest    0  dc 1.55

RSOURCE rfin     0  50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1

* hold range, 1.55 to 1.7 V
* Each figure goes to the settings file before the next op opens a new plot.
op
let copy = -i(VHOLD)
let drain = i(l.xdut.xl2.l1) / 100
echo "copy1_low = $&copy" > copy.cfg
echo "copy1_expected = $&drain" >> copy.cfg
alter VHOLD dc = 1.7
op
let copy = -i(VHOLD)
echo "copy1_high = $&copy" >> copy.cfg

let logic_high = v(vdd)
alter VSEL0 dc = $&logic_high
op
let copy = -i(VHOLD)
let drain = i(l.xdut.xl4.l1) / 100
echo "copy3_high = $&copy" >> copy.cfg
echo "copy3_expected = $&drain" >> copy.cfg
alter VHOLD dc = 1.55
op
let copy = -i(VHOLD)
echo "copy3_low = $&copy" >> copy.cfg
.endc
.end
