lp_bias design bench
* ----------------------------------------------------------------------------
* bias_op.sp  Bias headroom, currents and supply rejection
* ----------------------------------------------------------------------------

* RF drain voltages at tt
.param vdrain1 = 1.19
.param vdrain2 = 1.25
.param vdrain3 = 1.04

* supply, reference and enable
Vdd   vdd   0     dc {vdd} ac 1
Iref  0     iref  50u
Ven   en    0     {vdd}
Vslp  sleep 0     0
Vawk  awake 0     {vdd}

Xbias iref bias1 bias2 bias3 ibt en sleep awake vdd 0 lp_bias

* test tail diode, stand-in for lp_test
Vibt  ibt   ibtd  0
XT    ibtd  ibtd  0 0 sky130_fd_pr__nfet_01v8 w=20  l=1    nf=4   ad=2.9  as=4.35   pd=21.16 ps=31.74

* RF devices written as in the stage cells
XR1   d1    bias1 0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 m=100 mult=100 ad=0.174 as=0.1775 pd=1.49 ps=1.52
XR2   d2    bias2 0 0 sky130_fd_pr__nfet_01v8 w=2   l=0.18 nf=1 m=20  mult=20  ad=0.29  as=0.319  pd=2.29 ps=2.52
XR3   d3    bias3 0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1 m=100 mult=100 ad=0.232 as=0.2366 pd=1.89 ps=1.93
Vd1   d1    0     {vdrain1}
Vd2   d2    0     {vdrain2}
Vd3   d3    0     {vdrain3}

* The device probes need the schematic netlist: run with --schematic once
* cells have layouts, since extracted devices are renumbered.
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
let ibt_v = v(ibt)
let vdd_v = v(vdd)
set vddnom = $&vdd_v
let ibt_on_ua = i(vibt)*1e6
let idd_on_ua = -i(vdd)*1e6
print bias1_v bias2_v bias3_v rep1_ua rep2_ua rep3_ua rf1_ma rf2_ma rf3_ma
print ratio1 ratio2 ratio3 gp_v gc_v iref_v ibt_v ibt_on_ua idd_on_ua

* saturation margins, VSD - Vdsat and VDS - Vdsat
let sat_mp0 = abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpc0 = abs(@m.xbias.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpc0.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mp1 = abs(@m.xbias.xmp1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp1a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpc1 = abs(@m.xbias.xmpc1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpc1a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mp2 = abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpc2 = abs(@m.xbias.xmpc2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpc2a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mp3 = abs(@m.xbias.xmp3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp3a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpc3 = abs(@m.xbias.xmpc3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpc3a.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mp4 = abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpc4 = abs(@m.xbias.xmpc4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpc4.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mpb = abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp0 = abs(@m.xbias.xmp0.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mpc0 = abs(@m.xbias.xmpc0.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp1 = abs(@m.xbias.xmp1a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mpc1 = abs(@m.xbias.xmpc1a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp2 = abs(@m.xbias.xmp2a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mpc2 = abs(@m.xbias.xmpc2a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp3 = abs(@m.xbias.xmp3a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mpc3 = abs(@m.xbias.xmpc3a.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mp4 = abs(@m.xbias.xmp4.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_mpc4 = abs(@m.xbias.xmpc4.msky130_fd_pr__pfet_01v8[vdsat])
let sat_mn0 = @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mnc0 = @m.xbias.xmnc0.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mn1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mnc1 = @m.xbias.xmnc1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mn2 = @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
print sat_mp0 sat_mpc0 sat_mp1 sat_mpc1 sat_mp2 sat_mpc2 sat_mp3 sat_mpc3 sat_mp4 sat_mpc4 sat_mpb
print vdsat_mp0 vdsat_mpc0 vdsat_mp1 vdsat_mpc1 vdsat_mp2 vdsat_mpc2 vdsat_mp3 vdsat_mpc3 vdsat_mp4 vdsat_mpc4
print sat_mn0 sat_mnc0 sat_mn1 sat_mnc1 sat_mn2

* drops across the power-down leg switches
let vds_sn0 = @m.xbias.xsn0.msky130_fd_pr__nfet_01v8[vds]
let vds_sn1 = @m.xbias.xsn1.msky130_fd_pr__nfet_01v8[vds]
let vds_sn2 = @m.xbias.xsn2.msky130_fd_pr__nfet_01v8[vds]
print vds_sn0 vds_sn1 vds_sn2

* EN low
alter ven dc = 0
op
let ibt_off_ua = i(vibt)*1e6
let idd_off_ua = -i(vdd)*1e6
print ibt_off_ua idd_off_ua
alter ven dc = $vddnom

* supply sweep, 1.6 to 1.95 V
dc vdd 1.6 1.95 0.005
let i1 = -i(vd1)
let i2 = -i(vd2)
let i3 = -i(vd3)
let rf1_spread_pct = (vecmax(i1) - vecmin(i1))/mean(i1)*100
let rf2_spread_pct = (vecmax(i2) - vecmin(i2))/mean(i2)*100
let rf3_spread_pct = (vecmax(i3) - vecmin(i3))/mean(i3)*100
print rf1_spread_pct rf2_spread_pct rf3_spread_pct

* supply rejection at 20 MHz
ac lin 1 20meg 20meg
let bias1_psr = mag(v(bias1))/mag(v(vdd))
let bias2_psr = mag(v(bias2))/mag(v(vdd))
let bias3_psr = mag(v(bias3))/mag(v(vdd))
let rep1_psr = mag(v(xbias.rep1))/mag(v(vdd))
let rep3_psr = mag(v(xbias.rep3))/mag(v(vdd))
print bias1_psr bias2_psr bias3_psr rep1_psr rep3_psr
.endc

.end
