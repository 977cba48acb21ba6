* lp_test design bench
* ----------------------------------------------------------------------------
* test_op.sp  Detector headroom, conversion and ATEST mux
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
VDD   VDD  0 {vdd}
VSS   VSS  0 0

* ---------------------------------------------------------------- device
XDUT  SENSE ICOPY1 ICOPY3 DREF1 ICOPY1 ICOPY3 IBT SDET SREP SI1 SI3 EN ATEST VDD VSS lp_test
VDREF DREF1 0 dc 1.2

* ---------------------------------------------------------------- stage-3 drain
* R4 in parallel with the 50 ohm load gives about 27 ohm.
VSDC  SDC  0    dc 1.04
VSRF  SRF  SDC  dc 0 sin(0 0 4e9)
RSEN  SRF  SENSE 27

* ---------------------------------------------------------------- tail reference
IBT   VDD  IBT  dc 10u

* ---------------------------------------------------------------- select pins
VEN   ENS   0 dc 1.8
VSD   SDS   0 dc 1.8
VSR   SRS   0 dc 0
VS1   S1S   0 dc 0
VS3   S3S   0 dc 0
REN   ENS   EN   1k
RSD   SDS   SDET 1k
RSR   SRS   SREP 1k
RS1   S1S   SI1  1k
RS3   S3S   SI3  1k

* ---------------------------------------------------------------- copy sinks
* Mirrors stand in for the stage copy devices, so the pin falls to VSS when
* its gate is off.
* The stage-1 sink is four fingers' worth, which lp_test divides by four.
I1REF VDD  G1  dc 180u
I3REF VDD  G3  dc 120u
XC1D  G1     G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1   ICOPY1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=2 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3D  G3     G3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XC3   ICOPY3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* ---------------------------------------------------------------- tester
* RAT is switched to 100 ohm only while the tester forces the pin.
VAT   ATF  0 dc 0.6
RAT   ATF  ATEST 1e12

.control
set num_threads=1

* ---------------------------------------------------------------- tail headroom
alter vsdc dc = 0.85
op
let vdsat_det = @m.xdut.xmtd.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_rep = @m.xdut.xmtr.msky130_fd_pr__nfet_01v8[vdsat]
let id_det    = @m.xdut.xmtd.msky130_fd_pr__nfet_01v8[id]
let id_rep    = @m.xdut.xmtr.msky130_fd_pr__nfet_01v8[id]
let gmid_det  = @m.xdut.xmd.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id]
let tailmargin_det = v(xdut.det) - vdsat_det
let tailmargin_rep = v(xdut.rep) - vdsat_rep
let tailua_det = id_det * 1e6
let tailua_rep = id_rep * 1e6
echo "det_source_0v85_v = $&v(xdut.det)"
echo "rep_source_0v85_v = $&v(xdut.rep)"
echo "det_tail_vds_minus_vdsat_0v85_v = $&tailmargin_det"
echo "rep_tail_vds_minus_vdsat_0v85_v = $&tailmargin_rep"
echo "det_tail_0v85_ua = $&tailua_det"
echo "rep_tail_0v85_ua = $&tailua_rep"
echo "det_gm_over_id_0v85 = $&gmid_det"

* ---------------------------------------------------------------- operating point at 1.04 V
alter vsdc dc = 1.04
op
let gmid_det  = @m.xdut.xmd.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmd.msky130_fd_pr__nfet_01v8[id]
let gmid_rep  = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmr.msky130_fd_pr__nfet_01v8[id]
let vds_det   = v(xdut.det) - @m.xdut.xmtd.msky130_fd_pr__nfet_01v8[vdsat]
let offset_mv = (v(xdut.det) - v(xdut.rep)) * 1e3
let gate_ff   = @m.xdut.xmd.msky130_fd_pr__nfet_01v8[cgg] * 1e15
echo "det_source_1v04_v = $&v(xdut.det)"
echo "rep_source_1v04_v = $&v(xdut.rep)"
echo "det_gm_over_id_1v04 = $&gmid_det"
echo "rep_gm_over_id_1v04 = $&gmid_rep"
echo "det_tail_vds_minus_vdsat_1v04_v = $&vds_det"
echo "dc_offset_1v04_mv = $&offset_mv"
echo "det_gate_cap_1v04_ff = $&gate_ff"

* operating point check
let op_ok = (v(xdut.det) gt 0.1) and (v(xdut.det) lt 0.9) and (abs(offset_mv) lt 5)
echo "op_check = $&op_ok"

* ---------------------------------------------------------------- detector curve
* Runs start from the checked point above. Both windows are averaged on a
* 10 ps grid, and the drift between them shows the hold nodes have settled.
foreach swing 100 200 300
  alter @vsrf[sin] = [ 0 $swing{e-3} 4e9 ]
  tran 10p 100n 0 10p
  let vdiff = v(xdut.det) - v(xdut.rep)
  linearize vdiff
  let early    = mean(vdiff[5000,7500])
  let late     = mean(vdiff[7500,10000])
  let diff_mv  = late * 1e3
  let drift_mv = (late - early) * 1e3
  let level    = 0.99 * late
  meas tran settle when vdiff = $&level cross = 1
  let settle_ns = settle * 1e9
  echo "diff_$swing{mv_mv} = $&diff_mv"
  echo "drift_$swing{mv_mv} = $&drift_mv"
  echo "settle_$swing{mv_ns} = $&settle_ns"
  destroy all
end
alter @vsrf[sin] = [ 0 0 4e9 ]

* ---------------------------------------------------------------- ATEST readout
alter vsd dc = 1.8
op
let atest_det = v(atest)
let err_mv    = (v(atest) - v(xdut.det)) * 1e3
echo "atest_sdet_v = $&atest_det"
echo "atest_sdet_error_mv = $&err_mv"

alter vsd dc = 0
alter vsr dc = 1.8
op
let atest_rep = v(atest)
let err_mv    = (v(atest) - v(xdut.rep)) * 1e3
echo "atest_srep_v = $&atest_rep"
echo "atest_srep_error_mv = $&err_mv"
alter vsr dc = 0

* ---------------------------------------------------------------- current copies
alter rat resistance = 100
foreach force 1550 1700
  alter vat dc = $force{e-3}

  alter vs1 dc = 1.8
  op
  let pin_ua  = -i(vat) * 1e6
  let sink_ua = @m.xc1.msky130_fd_pr__nfet_01v8[id] * 1e6 / 4
  echo "atest_si1_$force{mv_ua} = $&pin_ua"
  echo "sink_si1_$force{mv_ua} = $&sink_ua"
  alter vs1 dc = 0

  alter vs3 dc = 1.8
  op
  let pin_ua  = -i(vat) * 1e6
  let sink_ua = @m.xc3.msky130_fd_pr__nfet_01v8[id] * 1e6
  let drop_mv = (v(atest) - v(icopy3)) * 1e3
  echo "atest_si3_$force{mv_ua} = $&pin_ua"
  echo "sink_si3_$force{mv_ua} = $&sink_ua"
  echo "tg_drop_si3_$force{mv_mv} = $&drop_mv"
  alter vs3 dc = 0
  destroy all
end

* ---------------------------------------------------------------- test block off
* IBT is left flowing, so the pull-down has to hold the tail gates against it.
alter ven dc = 0
foreach force 1550 1700
  alter vat dc = $force{e-3}
  op
  let leak_na = -i(vat) * 1e9
  echo "off_atest_leak_$force{mv_na} = $&leak_na"
end
let off_det_na = @m.xdut.xmtd.msky130_fd_pr__nfet_01v8[id] * 1e9
let off_rep_na = @m.xdut.xmtr.msky130_fd_pr__nfet_01v8[id] * 1e9
echo "off_tail_gate_v = $&v(ibt)"
echo "off_det_tail_na = $&off_det_na"
echo "off_rep_tail_na = $&off_rep_na"
.endc

.end
