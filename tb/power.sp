* ----------------------------------------------------------------------------
* power.sp  Supply power from a supply ramp, every SEL state
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  pwl(0 0 100n {vdd})
IREF    0 iref      pwl(0 0 100n 50u)
* The bias filters settle to 0.1% in about 1.5 us. SEL then steps every
* 200 ns from 2.2 us, and TEST_EN is low for the last window. State 10
* holds for 3 us, because the stage-1 copy loop slews its mirror gate with
* the OTA's tail current for about 2 us before the divider draws its share.
VTEST   test_src 0  pwl(0 0 100n {vdd} 5.60u {vdd} 5.601u 0)
RTEST   test_src test_en 1k
VSEL1   sel1_src 0  pwl(0 0 2.4u 0 2.401u {vdd})
VSEL0   sel0_src 0  pwl(0 0 2.2u 0 2.201u {vdd} 2.4u {vdd} 2.401u 0 5.4u 0 5.401u {vdd})
RSEL1   sel1_src sel1 1k
RSEL0   sel0_src sel0 1k
VPD     pd       0  dc 0

* ---------------------------------------------------------------- tester on ATEST
* The tester holds ATEST at the bottom of its 1.55 to 1.7 V range while a
* current copy is selected.
VHOLD   hold     0  dc 1.55
SHOLD   atest hold relay_on 0 relay
VRELAY  relay_on 0  pwl(0 0 2.4u 0 2.401u 1 5.6u 1 5.601u 0)
.model relay sw vt=0.5 vh=0.1 ron=10 roff=1e12
RATEST  atest    0  10meg
CATEST  atest    0  2p

RSOURCE rfin     0  50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
tran 1n 5.8u

* each window ends its SEL state
let supply = -v(vdd) * i(VDD)
let stages = v(vdd) * (i(l.xdut.xl2.l1) + i(l.xdut.xl3.l1) + i(l.xdut.xl4.l1))
meas tran power_00 avg supply from=2.10u to=2.20u
meas tran power_01 avg supply from=2.30u to=2.40u
meas tran power_10 avg supply from=5.30u to=5.40u
meas tran power_11 avg supply from=5.50u to=5.60u
meas tran power_off avg supply from=5.70u to=5.80u
meas tran power_stages avg stages from=2.10u to=2.20u

let worst = power_00
if power_01 > worst
  let worst = power_01
end
if power_10 > worst
  let worst = power_10
end
if power_11 > worst
  let worst = power_11
end
let supply_mw = 1e3 * worst
let stages_mw = 1e3 * power_stages
let test_mw = 1e3 * (power_00 - power_off)
let bias_decoder_mw = 1e3 * power_off - stages_mw
echo "supply_mw = $&supply_mw"
echo "stages_mw = $&stages_mw"
echo "test_mw = $&test_mw"
echo "bias_decoder_mw = $&bias_decoder_mw"
.endc
.end
