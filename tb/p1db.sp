* ----------------------------------------------------------------------------
* p1db.sp  Output compression at 4 GHz, input stepped in power
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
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

* open-circuit source amplitudes, -30 to -4 dBm available in 2 dB steps
let amplitude = 0.02 * 10 ^ ((vector(14) * 2) / 20)
let steps = length(amplitude)
echo "carrier = 4e9" > p1db.cfg
echo "window_start = 5e-9" >> p1db.cfg
echo "window_length = 5e-9" >> p1db.cfg
echo "points = 2000" >> p1db.cfg
echo "steps = $&steps" >> p1db.cfg

let step = 0
while step < steps
  let peak = amplitude[step]
  alter @VSRC[sin] = [ 0 $&peak 4e9 ]
  tran 5p 10n
  echo "source_$&step = $&peak" >> p1db.cfg
  wrdata p1db_{$&step}.txt v(rfout)
  let step = step + 1
end
.endc
.end
