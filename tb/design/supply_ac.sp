* ----------------------------------------------------------------------------
* supply_ac.sp  Supply ripple transfer to gates and bias nodes
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

VDD     vdd      0  dc {vdd} ac 1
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

.control
set num_threads=1
ac lin 3 19e6 21e6
let gate1 = abs(v(xdut.xmacro.xs1_g))
let gate1 = gate1[1]
let gate2 = abs(v(xdut.xmacro.xs2_g))
let gate2 = gate2[1]
let gate3 = abs(v(xdut.xmacro.xs3_g))
let gate3 = gate3[1]
let bias1 = abs(v(xdut.xmacro.bias1))
let bias1 = bias1[1]
let bias2 = abs(v(xdut.xmacro.bias2))
let bias2 = bias2[1]
let bias3 = abs(v(xdut.xmacro.bias3))
let bias3 = bias3[1]
let drain1 = abs(v(xdut.xmacro.d1))
let drain1 = drain1[1]
let drain2 = abs(v(xdut.xmacro.d2))
let drain2 = drain2[1]
let drain3 = abs(v(xdut.xmacro.d3))
let drain3 = drain3[1]
echo "gate1_per_vdd = $&gate1"
echo "gate2_per_vdd = $&gate2"
echo "gate3_per_vdd = $&gate3"
echo "bias1_per_vdd = $&bias1"
echo "bias2_per_vdd = $&bias2"
echo "bias3_per_vdd = $&bias3"
echo "drain1_per_vdd = $&drain1"
echo "drain2_per_vdd = $&drain2"
echo "drain3_per_vdd = $&drain3"
.endc
.end
