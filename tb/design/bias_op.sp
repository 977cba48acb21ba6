design_bias  lp_bias operating point, supply sweep and 20 MHz supply rejection
* ----------------------------------------------------------------------------
* bias_op.sp  Bias block headroom, currents and ripple
* ----------------------------------------------------------------------------

* supply, reference and enable
Vdd   vdd   0 dc {vdd} ac 1
Iref  0     iref 50u
Ven   en    0 {vdd}

Xbias iref bias1 bias2 bias3 ibt en vdd 0 lp_bias

* test tail diode, stand-in for lp_test
Vibt  ibt   ibtd 0
XT    ibtd  ibtd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RF devices at their tt drain voltages, 2 um fingers
XR1   d1 bias1 0 0 sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=60 ad=17.4 as=17.98 pd=137.4 ps=141.98
XR2   d2 bias2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XR3   d3 bias3 0 0 sky130_fd_pr__nfet_01v8 w=160 l=0.18 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78
Vd1   d1 0 1.19
Vd2   d2 0 1.25
Vd3   d3 0 1.04

.control
set num_threads=1

* operating point, EN high
op
let bias1_v = v(bias1)
let bias2_v = v(bias2)
let bias3_v = v(bias3)
let rep1_ua = @m.xbias.xmq1.msky130_fd_pr__nfet_01v8[id]*1e6
let rep2_ua = @m.xbias.xmq2.msky130_fd_pr__nfet_01v8[id]*1e6
let rep3_ua = @m.xbias.xmq3.msky130_fd_pr__nfet_01v8[id]*1e6
let rf1_ma = -i(vd1)*1e3
let rf2_ma = -i(vd2)*1e3
let rf3_ma = -i(vd3)*1e3
let ratio1 = rf1_ma*1e3/rep1_ua
let ratio2 = rf2_ma*1e3/rep2_ua
let ratio3 = rf3_ma*1e3/rep3_ua
let gp_v = v(xbias.gp)
let gc_v = v(xbias.gc)
let iref_v = v(iref)
let ibt_on_ua = i(vibt)*1e6
let idd_on_ua = -i(vdd)*1e6
print bias1_v bias2_v bias3_v rep1_ua rep2_ua rep3_ua rf1_ma rf2_ma rf3_ma
print ratio1 ratio2 ratio3 gp_v gc_v iref_v ibt_on_ua idd_on_ua

* saturation margins, VSD - Vdsat and VDS - Vdsat
foreach dev mp0 mpc0 mp1 mpc1 mp2 mpc2 mp3 mpc3 mp4 mpc4 mpb
  let sat_$dev = abs(@m.xbias.x$dev.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.x$dev.msky130_fd_pr__pfet_01v8[vdsat])
  let vdsat_$dev = abs(@m.xbias.x$dev.msky130_fd_pr__pfet_01v8[vdsat])
  print sat_$dev vdsat_$dev
end
foreach dev mn0 mnc0 mn1 mnc1 mn2
  let sat_$dev = @m.xbias.x$dev.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.x$dev.msky130_fd_pr__nfet_01v8[vdsat]
  print sat_$dev
end

* EN low
alter ven dc = 0
op
let ibt_off_ua = i(vibt)*1e6
let idd_off_ua = -i(vdd)*1e6
print ibt_off_ua idd_off_ua
alter ven dc = $&bias1_v
alterparam vdd = {vdd}

* supply sweep, 1.6 to 1.95 V
alter ven dc = 1.8
dc vdd 1.6 1.95 0.005
let i1 = -i(vd1)
let i2 = -i(vd2)
let i3 = -i(vd3)
let rf1_spread_pct = (vecmax(i1) - vecmin(i1))/mean(i1)*100
let rf2_spread_pct = (vecmax(i2) - vecmin(i2))/mean(i2)*100
let rf3_spread_pct = (vecmax(i3) - vecmin(i3))/mean(i3)*100
print rf1_spread_pct rf2_spread_pct rf3_spread_pct

* supply rejection at 20 MHz
op
ac lin 1 20meg 20meg
let bias1_psr = mag(v(bias1))/mag(v(vdd))
let bias2_psr = mag(v(bias2))/mag(v(vdd))
let bias3_psr = mag(v(bias3))/mag(v(vdd))
let rep1_psr = mag(v(xbias.rep1))/mag(v(vdd))
let rep3_psr = mag(v(xbias.rep3))/mag(v(vdd))
print bias1_psr bias2_psr bias3_psr rep1_psr rep3_psr
.endc

.end
