design_stages  lp_stage1 to lp_stage3 cascade, S-parameters and operating point
* ----------------------------------------------------------------------------
* stages_sp.sp  Three RF stages in cascade, S-parameters
* ----------------------------------------------------------------------------
.include ip/lp_ind.spice

.param l1=2.5n l2=1.5n l3=3.5n l4=1.5n
.param iref1=207.5u iref2=168u iref3=598u

* ---------------------------------------------------------------- supply
VDD   vdd    0  {vdd}

* ---------------------------------------------------------------- bias stand-in
* Bench current into a 1/20 diode replica, filtered by 3.3 kohm and 30 pF.
I1    vdd    rep1  {iref1}
XQ1   rep1   rep1  0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=5
+ ad=1.044 as=1.044 pd=8.94 ps=8.94
XRF1  rep1   bias1 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF1  bias1  0     sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

I2    vdd    rep2  {iref2}
XQ2   rep2   rep2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF2  rep2   bias2 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF2  bias2  0     sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

I3    vdd    rep3  {iref3}
XQ3   rep3   rep3  0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=5
+ ad=1.392 as=1.392 pd=11.34 ps=11.34
XRF3  rep3   bias3 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF3  bias3  0     sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

* current copies held by the tester
VCP1  icopy1 0  0.9
VCP3  icopy3 0  0.9

* ---------------------------------------------------------------- RF chain
XL1   rfin   in1   lp_ind l={l1}
XS1   in1 d1 fb1 ld1 bias1 icopy1 0      lp_stage1
VPROBE d1 fb1 dc 0 ac 1
IPROBE 0 fb1 dc 0 ac 0
XL2   ld1    vdd   lp_ind l={l2}
XS2   d1 d2 ld2 bias2 0                  lp_stage2
XL3   ld2    vdd   lp_ind l={l3}
XS3   d2 d3 ld3 rfout bias3 icopy3 0     lp_stage3
XL4   ld3    vdd   lp_ind l={l4}

* detector gate of the test block
CDET  d3     0     30f

* ---------------------------------------------------------------- ports
R1SRC rfin 0 50
R2LD rfout 0 50

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let d1_v = v(d1)
let d2_v = v(d2)
let d3_v = v(d3)
let bias1_v = v(bias1)
let bias2_v = v(bias2)
let bias3_v = v(bias3)
let id1_ma = -1e3*@l.xl2.l1[i]
let id2_ma = -1e3*@l.xl3.l1[i]
let id3_ma = -1e3*@l.xl4.l1[i]
let icopy1_ua = -1e6*i(vcp1)
let icopy3_ua = -1e6*i(vcp3)
let gm1_ms = 1e3*@m.xs1.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm2_ms = 1e3*@m.xs2.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm3_ms = 1e3*@m.xs3.xm3.msky130_fd_pr__nfet_01v8[gm]
let sat1_v = @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sat2_v = @m.xs2.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sat3_v = @m.xs3.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xs3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "d1_v = $&d1_v"
echo "d2_v = $&d2_v"
echo "d3_v = $&d3_v"
echo "bias1_v = $&bias1_v"
echo "bias2_v = $&bias2_v"
echo "bias3_v = $&bias3_v"
echo "id1_ma = $&id1_ma"
echo "id2_ma = $&id2_ma"
echo "id3_ma = $&id3_ma"
echo "icopy1_ua = $&icopy1_ua"
echo "icopy3_ua = $&icopy3_ua"
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "gm3_ms = $&gm3_ms"
echo "sat1_v = $&sat1_v"
echo "sat2_v = $&sat2_v"
echo "sat3_v = $&sat3_v"

ac dec 40 10e6 100e9
let tv = -v(d1)/v(fb1)
alter @VPROBE[acmag] = 0
alter @IPROBE[acmag] = 1
ac dec 40 10e6 100e9
let ti = -i(VPROBE)/(i(VPROBE)+1)
let tv2 = ac1.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let f = real(frequency)
let k = 1
while k < length(t)
  if tdb[k] < 0
    if tdb[k-1] >= 0
      let fc = f[k]
      let pc = tph[k]
      echo "crossing $&fc phase $&pc"
    end
  end
  let k = k + 1
end
let tdb0 = tdb[0]
let tph0 = tph[0]
echo "t0 $&tdb0 $&tph0"
.endc
.end
