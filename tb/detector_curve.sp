* ----------------------------------------------------------------------------
* detector_curve.sp  Detector conversion curve of the whole IP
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
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- source and load
VSRC    source   0  dc 0 sin(0 0.02 4e9)
RSOURCE source   rfin 50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* open-circuit source amplitudes, -32 to -6 dBm available in 2 dB steps
let amplitude = 0.02 * 10 ^ ((vector(14) * 2 - 2) / 20)
let steps = length(amplitude)
echo "carrier = 4e9" > curve.cfg
echo "window_start = 40e-9" >> curve.cfg
echo "window_length = 20e-9" >> curve.cfg
echo "points = 8000" >> curve.cfg
echo "steps = $&steps" >> curve.cfg

let step = 0
while step < steps
  let peak = amplitude[step]
  alter @VSRC[sin] = [ 0 $&peak 4e9 ]
  tran 5p 180n
  meas tran detector avg v(atest) from=40n to=60n
  meas tran replica avg v(atest) from=160n to=180n
  echo "source_$&step = $&peak" >> curve.cfg
  echo "detector_$&step = $&detector" >> curve.cfg
  echo "replica_$&step = $&replica" >> curve.cfg
  wrdata curve_{$&step}.txt v(rfout)
  let step = step + 1
end
.endc
.end
