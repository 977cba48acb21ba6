lp_bias wake-up bench
* ----------------------------------------------------------------------------
* bias.sp  Drawn bias block alone, wake-up of the stage currents
* ----------------------------------------------------------------------------

* 0 for the reference run, awake throughout, 1 for the wake-up run
.param asleep = 0
.csparam supply = {vdd}

* ---------------------------------------------------------------- supply and pins
VDD     vdd       0  dc {vdd}
* the pad and the bench's cable
IREF    0 iref       dc 50u
CIREF   iref      0  20p

* AWAKE rises and SLEEP falls at 50 ns with 1 ns edges
VAWAKE  awake_src 0  pwl(0 {(1-asleep)*vdd} 50n {(1-asleep)*vdd} 51n {vdd})
RAWAKE  awake_src awake 1k
VSLEEP  sleep_src 0  pwl(0 {asleep*vdd} 50n {asleep*vdd} 51n 0)
RSLEEP  sleep_src sleep 1k
VEN     en_src    0  dc {vdd}
REN     en_src    en 1k

XDUT iref bias1 bias2 bias3 ibt en sleep awake vdd 0 lp_bias

* ---------------------------------------------------------------- loads
* each stage's Rb and RF device, drain held at its typical voltage
XRB1    bias1 g1  0 sky130_fd_pr__res_high_po w=1.41 l=2.05
XRB2    bias2 g2  0 sky130_fd_pr__res_high_po w=1.41 l=2.05
XRB3    bias3 g3  0 sky130_fd_pr__res_high_po w=1.41 l=0.96
XM1     d1    g1  0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 m=100 mult=100 ad=0.174 as=0.1775 pd=1.49 ps=1.52
XM2     d2    g2  0 0 sky130_fd_pr__nfet_01v8 w=2   l=0.18 nf=1 m=20  mult=20  ad=0.29  as=0.319  pd=2.29 ps=2.52
XM3     d3    g3  0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1 m=100 mult=100 ad=0.232 as=0.2366 pd=1.89 ps=1.93
VD1     d1    0   dc 1.19
VD2     d2    0   dc 1.25
VD3     d3    0   dc 1.04

* test block diode on IBT, as XMB in lp_test
XMB     ibt   ibt 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(awake) i(vd1) i(vd2) i(vd3)
echo "vdd = $&supply" > bias.cfg

* ---------------------------------------------------------------- supply change
* awake operating points at both ends of the supply range
alter VDD dc = 1.71
op
let stage1 = -i(vd1)
let stage2 = -i(vd2)
let stage3 = -i(vd3)
echo "low_stage1_a = $&stage1" > bias_supply.cfg
echo "low_stage2_a = $&stage2" >> bias_supply.cfg
echo "low_stage3_a = $&stage3" >> bias_supply.cfg
alter VDD dc = 1.89
op
let stage1 = -i(vd1)
let stage2 = -i(vd2)
let stage3 = -i(vd3)
echo "high_stage1_a = $&stage1" >> bias_supply.cfg
echo "high_stage2_a = $&stage2" >> bias_supply.cfg
echo "high_stage3_a = $&stage3" >> bias_supply.cfg
alter VDD dc = $&supply

* ---------------------------------------------------------------- reference
* The step is held to 2 ns, which sets the resolution of the wake-up time.
tran 1n 1.6u 0 2n
wrdata bias_reference.txt v(awake) i(vd1) i(vd2) i(vd3)

* ---------------------------------------------------------------- wake-up
alterparam asleep = 1
reset
tran 1n 1.6u 0 2n
wrdata bias_wake.txt v(awake) i(vd1) i(vd2) i(vd3)
rusage all
.endc
.end
