* ----------------------------------------------------------------------------
* wake_iref.sp  Wake-up with IREF switched on at PD's fall
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* 0 for the reference run with PD low throughout, 1 for the wake-up run
.param asleep = 0
.csparam supply = {vdd}

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
* The host gates its reference while asleep and switches it on with PD's
* fall, so the reference leg, NG and the pin's 20 pF start from zero.
IREF    0 iref      pwl(0 {50u*(1-asleep)} 30n {50u*(1-asleep)} 31n 50u)
CIREF   iref     0  20p

* PD falls at 30 ns with a 1 ns edge
VPD     pd_src   0  pwl(0 {asleep*vdd} 30n {asleep*vdd} 31n 0)
RPD     pd_src   pd 1k
VTEST   test_src 0  dc 0
RTEST   test_src test_en 1k
VSEL1   sel1_src 0  dc 0
RSEL1   sel1_src sel1 1k
VSEL0   sel0_src 0  dc 0
RSEL0   sel0_src sel0 1k
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- source and load
* -20 dBm available at 4 GHz from the start of both runs
VSRC    source   0  dc 0 sin(0 0.0632 4e9)
RSOURCE source   rfin 50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(pd) v(rfout) v(iref) vdd#branch l.xdut.xl2.l1#branch l.xdut.xl3.l1#branch l.xdut.xl4.l1#branch
echo "carrier = 4e9" > wake.cfg
echo "vdd = $&supply" >> wake.cfg

* Both runs hold the step to 10 ps, 25 points a carrier period, through the
* print step. The wake-up run ends 1250 ns after PD falls, so a 1000 ns
* wake-up still leaves the post script's 200 ns settled stretch.

* ---------------------------------------------------------------- reference
* awake operating point, checked by the post script
op
let stage1 = i(l.xdut.xl2.l1)
let stage2 = i(l.xdut.xl3.l1)
let stage3 = i(l.xdut.xl4.l1)
echo "stage1_a = $&stage1" > wake_reference_op.cfg
echo "stage2_a = $&stage2" >> wake_reference_op.cfg
echo "stage3_a = $&stage3" >> wake_reference_op.cfg

tran 10p 200n
wrdata wake_reference.txt v(pd) v(rfout) v(iref) vdd#branch
rusage all

* ---------------------------------------------------------------- wake-up
alterparam asleep = 1
reset

* sleeping operating point, checked by the post script
op
let stage1 = i(l.xdut.xl2.l1)
let stage2 = i(l.xdut.xl3.l1)
let stage3 = i(l.xdut.xl4.l1)
echo "stage1_a = $&stage1" > wake_op.cfg
echo "stage2_a = $&stage2" >> wake_op.cfg
echo "stage3_a = $&stage3" >> wake_op.cfg

tran 10p 1.28u
wrdata wake.txt v(pd) v(rfout) v(iref) vdd#branch
rusage all
.endc
.end
