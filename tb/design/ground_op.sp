lp_macro stage currents and gain at 4 GHz
* ----------------------------------------------------------------------------
* ground_op.sp  Stage currents of the macro, ground-plan run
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
VIN     vsrc      0  dc 0 ac 1
RIN     vsrc      rfin 50
ROUT    rfout     0  50

.control
set num_threads=1
op
let stage1_ma = 1e3 * i(l.xl2.l1)
let stage2_ma = 1e3 * i(l.xl3.l1)
let stage3_ma = 1e3 * i(l.xl4.l1)
let supply_ma = -1e3 * i(VDD)
echo "stage1_ma = $&stage1_ma"
echo "stage2_ma = $&stage2_ma"
echo "stage3_ma = $&stage3_ma"
echo "supply_ma = $&supply_ma"
ac lin 18 3.1e9 4.8e9
let gain = db(2 * v(rfout))
meas ac gain_avg_db avg gain from=3.1e9 to=4.8e9
echo "gain_avg_db = $&gain_avg_db"
.endc
.end
