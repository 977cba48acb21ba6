* ----------------------------------------------------------------------------
* noise.sp  Output noise of the whole IP into 50 ohm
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
VIN     source   0     dc 0 ac 1
RSOURCE source   rfin  50
RLOAD   rfout    0     50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

* ngspice 45 aborts .noise under KLU ("operation not supported"), so Sparse
* 1.3 is selected here, and the reader looks for its banner in the log.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- noise
* The last argument keeps every device's own vectors in the density plot.
noise v(rfout) VIN lin 141 1e9 8e9 1
setplot noise1
wrdata noise_density.txt all
.endc
.end
