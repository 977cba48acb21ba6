* ----------------------------------------------------------------------------
* detector.sp  Gain read at ATEST against S21 at 4 GHz
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
* detector until 60 ns, then the replica; ATEST falls through a 10 uA tail,
* so the replica is read 100 ns after the change
VSEL0   sel0_src 0  dc 0 pwl(0 0 60n 0 61n {vdd})
RSEL0   sel0_src sel0 1k
VPD     pd       0  dc 0
* tester's voltmeter
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- source and load
VSRC    source   0  dc 0 ac 1 sin(0 0.0632 4e9)
RSOURCE source   rfin 50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1

* small-signal gain at 4 GHz, as S21 with both ports at 50 ohm
ac lin 3 3.99e9 4.01e9
let s21 = 2 * v(rfout) / v(source)
let s21_mag = abs(s21[1])
let s21_db = 20 * log10(s21_mag)
echo "s21_db = $&s21_db" > detector.cfg
echo "source_peak = 0.0632" >> detector.cfg

* -20 dBm available at 4 GHz
tran 5p 180n
meas tran atest_detector avg v(atest) from=40n to=60n
meas tran atest_replica avg v(atest) from=160n to=180n

echo "atest_detector = $&atest_detector" >> detector.cfg
echo "atest_replica = $&atest_replica" >> detector.cfg
.endc
.end
