* ----------------------------------------------------------------------------
* sleep.sp  Supply current asleep, every test state and ATEST load
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  pwl(0 0 100n {vdd})
IREF    0 iref      pwl(0 0 100n 50u)

* Awake from the supply ramp, asleep from 1.0 us. Asleep, the detector and
* replica followers charge their holds from VDD with a current that falls as
* 1/t, to about 4 nA by 20 us, so nothing is read before then.
VPD     pd_src   0  pwl(0 0 1.0u 0 1.001u {vdd})
RPD     pd_src   pd 1k

* From 20 us the state TEST_EN SEL1 SEL0 counts up every 100 ns and wraps
* to 000 every 800 ns.
VTEST   test_src 0  pulse(0 {vdd} 20.4u 1n 1n 399n 800n)
VSEL1   sel1_src 0  pulse(0 {vdd} 20.2u 1n 1n 199n 400n)
VSEL0   sel0_src 0  pulse(0 {vdd} 20.1u 1n 1n 99n 200n)
RTEST   test_src test_en 1k
RSEL1   sel1_src sel1 1k
RSEL0   sel0_src sel0 1k

* ---------------------------------------------------------------- tester on ATEST
* ATEST is open to 20.9 us, held at 1.55 V to 40.9 us and at 1.7 V after.
* Each load is read 19 us after it is applied, because a hold charges
* ICOPY1 and ICOPY3 through the off PMOS gates for tens of us, and their
* junctions to the n-well return that charge to VDD.
VLOW    hold_low   0 dc 1.55
VHIGH   hold_high  0 dc 1.7
SLOW    atest hold_low  relay_low  0 relay
SHIGH   atest hold_high relay_high 0 relay
VRLOW   relay_low  0 pwl(0 0 20.9u 0 20.901u 1 40.9u 1 40.901u 0)
VRHIGH  relay_high 0 pwl(0 0 40.902u 0 40.903u 1)
.model relay sw vt=0.5 vh=0.1 ron=10 roff=1e12
RATEST  atest    0  10meg
CATEST  atest    0  2p

RSOURCE rfin     0  50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1

* Trapezoidal steps ring by about 1.4 uA on the supply current once the IP is
* asleep, which is larger than the leakage, so this bench integrates by Gear.
option method=gear
save vdd#branch
tran 10n 60.9u
let idd = -i(VDD) * 1e6

* ---------------------------------------------------------------- windows
* Each block reads the eight states, then state 000 again, each over the
* second half of its 100 ns. A failed measure keeps the -1e9 set here.
let awake = -1e9
meas tran awake avg idd from=0.9u to=1.0u

let open_0 = -1e9
let open_1 = -1e9
let open_2 = -1e9
let open_3 = -1e9
let open_4 = -1e9
let open_5 = -1e9
let open_6 = -1e9
let open_7 = -1e9
let open_8 = -1e9
meas tran open_0 avg idd from=20.05u to=20.1u
meas tran open_1 avg idd from=20.15u to=20.2u
meas tran open_2 avg idd from=20.25u to=20.3u
meas tran open_3 avg idd from=20.35u to=20.4u
meas tran open_4 avg idd from=20.45u to=20.5u
meas tran open_5 avg idd from=20.55u to=20.6u
meas tran open_6 avg idd from=20.65u to=20.7u
meas tran open_7 avg idd from=20.75u to=20.8u
meas tran open_8 avg idd from=20.85u to=20.9u

let low_0 = -1e9
let low_1 = -1e9
let low_2 = -1e9
let low_3 = -1e9
let low_4 = -1e9
let low_5 = -1e9
let low_6 = -1e9
let low_7 = -1e9
let low_8 = -1e9
meas tran low_0 avg idd from=40.05u to=40.1u
meas tran low_1 avg idd from=40.15u to=40.2u
meas tran low_2 avg idd from=40.25u to=40.3u
meas tran low_3 avg idd from=40.35u to=40.4u
meas tran low_4 avg idd from=40.45u to=40.5u
meas tran low_5 avg idd from=40.55u to=40.6u
meas tran low_6 avg idd from=40.65u to=40.7u
meas tran low_7 avg idd from=40.75u to=40.8u
meas tran low_8 avg idd from=40.85u to=40.9u

let high_0 = -1e9
let high_1 = -1e9
let high_2 = -1e9
let high_3 = -1e9
let high_4 = -1e9
let high_5 = -1e9
let high_6 = -1e9
let high_7 = -1e9
let high_8 = -1e9
meas tran high_0 avg idd from=60.05u to=60.1u
meas tran high_1 avg idd from=60.15u to=60.2u
meas tran high_2 avg idd from=60.25u to=60.3u
meas tran high_3 avg idd from=60.35u to=60.4u
meas tran high_4 avg idd from=60.45u to=60.5u
meas tran high_5 avg idd from=60.55u to=60.6u
meas tran high_6 avg idd from=60.65u to=60.7u
meas tran high_7 avg idd from=60.75u to=60.8u
meas tran high_8 avg idd from=60.85u to=60.9u

* ---------------------------------------------------------------- figures
* A window past the end of the run reads 0 without an error, so the run must
* reach the last window.
let finish = time[length(time) - 1]
compose open values $&open_0 $&open_1 $&open_2 $&open_3 $&open_4 $&open_5 $&open_6 $&open_7 $&open_8
compose low values $&low_0 $&low_1 $&low_2 $&low_3 $&low_4 $&low_5 $&low_6 $&low_7 $&low_8
compose high values $&high_0 $&high_1 $&high_2 $&high_3 $&high_4 $&high_5 $&high_6 $&high_7 $&high_8
let open_max = vecmax(open)
let low_max = vecmax(low)
let high_max = vecmax(high)
let least = vecmin(open)
if vecmin(low) < least
  let least = vecmin(low)
end
if vecmin(high) < least
  let least = vecmin(high)
end
let worst = open_max
if low_max > worst
  let worst = low_max
end
if high_max > worst
  let worst = high_max
end

* largest change of state 000 over its block
let drift = abs(open_8 - open_0)
if abs(low_8 - low_0) > drift
  let drift = abs(low_8 - low_0)
end
if abs(high_8 - high_0) > drift
  let drift = abs(high_8 - high_0)
end
let awake_ma = awake / 1e3

if finish < 60.9e-6
  echo "sleep: the run ended at $&finish s, before the last window"
else
  if least < -1e8
    echo "sleep: a window was not measured"
  else
    echo "vdd_current_ua = $&worst"
    echo "atest_open_ua = $&open_max"
    echo "atest_low_ua = $&low_max"
    echo "atest_high_ua = $&high_max"
    echo "least_window_ua = $&least"
    echo "block_drift_ua = $&drift"
  end
  if awake > -1e8
    echo "awake_ma = $&awake_ma"
  end
end
rusage all
.endc
.end
