* ----------------------------------------------------------------------------
* main.sp  Whole IP from supply ramp, test modes, Gaussian pulse
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  pwl(0 0 100n {vdd})
IREF    0 iref      pwl(0 0 100n 50u)
VTEST   test_src 0  pwl(0 0 100n {vdd})
RTEST   test_src test_en 1k

* SEL: 00 to 0.9 us, 01, 10 from 1.0 us, 11 from 1.1 us, 00 from 1.2 us
VSEL1   sel1_src 0  pwl(0 0 1.0u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0)
VSEL0   sel0_src 0  pwl(0 0 0.9u 0 0.901u {vdd} 1.0u {vdd} 1.001u 0 1.1u 0 1.101u {vdd} 1.2u {vdd} 1.201u 0)
RSEL1   sel1_src sel1 1k
RSEL0   sel0_src sel0 1k
VPD     pd       0  dc 0

* ---------------------------------------------------------------- tester on ATEST
* While a current copy is selected the tester holds ATEST at 1.55 V, the
* bottom of its range.
VHOLD   hold     0  dc 1.55
SHOLD   atest hold relay_on 0 relay
VRELAY  relay_on 0  pwl(0 0 1.0u 0 1.001u 1 1.2u 1 1.201u 0)
.model relay sw vt=0.5 vh=0.1 ron=10 roff=1e12
RATEST  atest    0  10meg
CATEST  atest    0  2p

* ---------------------------------------------------------------- pulse source and load
* Gaussian-modulated pulse at 3.95 GHz, 0.4 ns envelope, -20 dBm peak available
BSRC    source   0  v = 0.0632 * exp(-((time - 1.28e-6) / 0.4e-9) ^ 2) * cos(2 * pi * 3.95e9 * (time - 1.28e-6))
RSOURCE source   rfin 50
RLOAD   rfout    0  50

* The behavioural source sets no breakpoints of its own, so this idle clock
* holds the time step to 2.5 ps over the quiet and pulse windows.
VSTEP   step     0  pulse(0 1 1.255u 2.5p 2.5p 2.5p 10p 3000)
RSTEP   step     0  1meg

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5n 1.285u

echo "quiet_start = 1.255e-6" > main.cfg
echo "quiet_stop = 1.275e-6" >> main.cfg
echo "pulse_start = 1.277e-6" >> main.cfg
echo "pulse_stop = 1.285e-6" >> main.cfg
echo "step = 2.5e-12" >> main.cfg

wrdata main.txt v(source) v(rfout)
rusage all
.endc
.end
