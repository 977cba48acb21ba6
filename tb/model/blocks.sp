* ----------------------------------------------------------------------------
* blocks.sp  Stage elements by Y-parameters at internal nodes
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* Every node that bounds a stage element gets a port, so that each element
* is one off-diagonal term of the short-circuit Y matrix. Ports on biased
* nodes couple through 1 F, which passes 100 MHz with under 2 nohm.
* The ports are plain AC sources driven one at a time: ngspice's .sp with
* more than nine ports ran for minutes at two frequencies.

* ---------------------------------------------------------------- supply and pins
VDD     vdd      vstep  {vdd}
VSTEP   vstep    0      dc 0
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0
RATEST  atest    0  10meg
CATEST  atest    0  2p

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

* ---------------------------------------------------------------- ports
VP1    rfin                0  dc 0 ac 0
C2   xdut.in1      n2  1
VP2    n2                  0  dc 0 ac 0
C3   xdut.xmacro.xs1.g    n3  1
VP3    n3                  0  dc 0 ac 0
C4   xdut.xmacro.xs1.fbm  n4  1
VP4    n4                  0  dc 0 ac 0
C5   xdut.xmacro.d1             n5  1
VP5    n5                  0  dc 0 ac 0
C6   xdut.ld1      n6  1
VP6    n6                  0  dc 0 ac 0
C7   xdut.xmacro.bias1          n7  1
VP7    n7                  0  dc 0 ac 0
C8   xdut.xmacro.xs2.g    n8  1
VP8    n8                  0  dc 0 ac 0
C9   xdut.xmacro.d2       n9  1
VP9    n9                  0  dc 0 ac 0
C10  xdut.ld2      n10 1
VP10  n10                 0  dc 0 ac 0
C11  xdut.xmacro.bias2          n11 1
VP11  n11                 0  dc 0 ac 0
C12  xdut.xmacro.xs3.g    n12 1
VP12  n12                 0  dc 0 ac 0
C13  xdut.xmacro.d3             n13 1
VP13  n13                 0  dc 0 ac 0
C14  xdut.ld3      n14 1
VP14  n14                 0  dc 0 ac 0
C15  xdut.xmacro.bias3          n15 1
VP15  n15                 0  dc 0 ac 0
VP16  rfout               0  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* nominal bias
op
wrdata op_nominal.txt v(xdut.xmacro.xs1.g) v(xdut.xmacro.d1) v(xdut.xmacro.xs2.g) v(xdut.xmacro.d2) v(xdut.xmacro.xs3.g) v(xdut.xmacro.d3)
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @vp{$port}[acmag] = 1
  ac lin 40 1e8 4e9
  wrdata y_nominal_{$port}.txt i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11) i(vp12) i(vp13) i(vp14) i(vp15) i(vp16)
  alter @vp{$port}[acmag] = 0
end

* VDD 50 mV up
alter vstep dc = 0.05
op
wrdata op_vdd_up.txt v(xdut.xmacro.xs1.g) v(xdut.xmacro.d1) v(xdut.xmacro.xs2.g) v(xdut.xmacro.d2) v(xdut.xmacro.xs3.g) v(xdut.xmacro.d3)
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @vp{$port}[acmag] = 1
  ac lin 40 1e8 4e9
  wrdata y_vdd_up_{$port}.txt i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11) i(vp12) i(vp13) i(vp14) i(vp15) i(vp16)
  alter @vp{$port}[acmag] = 0
end

* VDD 50 mV down
alter vstep dc = -0.05
op
wrdata op_vdd_down.txt v(xdut.xmacro.xs1.g) v(xdut.xmacro.d1) v(xdut.xmacro.xs2.g) v(xdut.xmacro.d2) v(xdut.xmacro.xs3.g) v(xdut.xmacro.d3)
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @vp{$port}[acmag] = 1
  ac lin 40 1e8 4e9
  wrdata y_vdd_down_{$port}.txt i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11) i(vp12) i(vp13) i(vp14) i(vp15) i(vp16)
  alter @vp{$port}[acmag] = 0
end

* IREF 5 % up
alter vstep dc = 0
alter iref dc = 52.5u
op
wrdata op_iref_up.txt v(xdut.xmacro.xs1.g) v(xdut.xmacro.d1) v(xdut.xmacro.xs2.g) v(xdut.xmacro.d2) v(xdut.xmacro.xs3.g) v(xdut.xmacro.d3)
foreach port 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alter @vp{$port}[acmag] = 1
  ac lin 40 1e8 4e9
  wrdata y_iref_up_{$port}.txt i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7) i(vp8) i(vp9) i(vp10) i(vp11) i(vp12) i(vp13) i(vp14) i(vp15) i(vp16)
  alter @vp{$port}[acmag] = 0
end
.endc
.end
