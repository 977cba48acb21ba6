* ----------------------------------------------------------------------------
* lp_test.spice  Envelope detector, replica and test mux
* ----------------------------------------------------------------------------

.subckt lp_test SENSE ICOPY1 ICOPY3 DREF1 VCOPY1 VCOPY3 IBT SDET SREP SI1 SI3 EN ATEST VDD VSS

* ---------------------------------------------------------------- select complements
XIEP  ENB   EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIEN  ENB   EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIDP  SDETB SDET VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIDN  SDETB SDET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIRP  SREPB SREP VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIRN  SREPB SREP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P  SI1B  SI1  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XI1N  SI1B  SI1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P  SI3B  SI3  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XI3N  SI3B  SI3  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- tail bias
* IBT flows into the diode XMB, which sets both tail gates 1:1. The tails are
* switched at the gate only, because at ss_cold the follower source sits near
* 0.2 V and a series switch would push the tail into triode.
* diode, W/L 20 for a low Vdsat in moderate inversion, four 5 um fingers
XMB   IBT   IBT   VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4 mult=4
+ ad=0.725 as=0.725 pd=5.29 ps=5.29
* tail gates to VSS while EN is low, against IBT if it still flows
XMOFF IBT   ENB   VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- detector
* The gate of XMD hangs on the stage-3 drain, so the device is kept small
* (about 20 fF of gate load at tt). W/L 270 at 10 uA holds gm/Id near 23 /V.
* Eight 5 um fingers, interleaved with XMR's about a common centre.
XMD   VDD   SENSE DET VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=8 mult=8
+ ad=0.825 as=1.55 pd=5.33 ps=10.62
* 10 uA tail, same device as the diode
XMTD  DET   IBT   VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4 mult=4
+ ad=0.725 as=0.725 pd=5.29 ps=5.29
* 1 pF hold
XCD   DET   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- replica
* 20 kohm and 1 pF low-pass (8 MHz) take the carrier off the replica gate
XRF   SENSE SLP   VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCF   SLP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* matched to XMD, XMTD and XCD
XMR   VDD   SLP   REP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=8 mult=8
+ ad=0.825 as=1.55 pd=5.33 ps=10.62
XMTR  REP   IBT   VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 m=4 mult=4
+ ad=0.725 as=0.725 pd=5.29 ps=5.29
XCR   REP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- ATEST mux
* voltage reads, high-impedance load only
XTDN  DET    SDET  ATEST VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTDP  DET    SDETB ATEST VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRN  REP    SREP  ATEST VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRP  REP    SREPB ATEST VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Current reads with the tester holding ATEST at 1.55 to 1.7 V. The NMOS is
* almost off there, so the PMOS carries the copy current. Each gate passes
* it to its copy's output, the stage-1 divider's NMOS mirror or the stage-3
* loop's pass device.
* 45 uA
XT1N  PASS1  SI1   ATEST VSS sky130_fd_pr__nfet_01v8 w=5  l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XT1P  PASS1  SI1B  ATEST VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=4 mult=4
+ ad=0.825 as=0.825 pd=5.33 ps=5.33
* 120 uA
XT3N  PASS3  SI3   ATEST VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=2 mult=2
+ ad=1.55 as=0.825 pd=10.62 ps=5.33
XT3P  PASS3  SI3B  ATEST VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=12 mult=12
+ ad=0.825 as=0.825 pd=5.33 ps=5.33

* ---------------------------------------------------------------- copy loops
* Each loop holds its copy's drain (ICOPY1, ICOPY3, sensed at VCOPY1 and
* VCOPY3) at a filtered copy of its stage's drain, so that the copy and
* the stage see one VDS. A PMOS pass device between the gate and the copy
* drops the difference, and a 5-transistor OTA drives its gate. Each loop
* runs only while its copy is selected: the tail is switched by SI1 or SI3,
* and a pull-up holds the pass gate at VDD otherwise.
* OTA tails are one finger of XMB, 2.5 uA.

* stage-1 drain reference, 20 kohm in lp_stage1 and 0.5 pF here
XCF1  DREF1  VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* stage-1 loop OTA
* The input common mode reaches 1.36 V (ss, 1.89 V, -20 C, low
* resistors), so the pair is nfet_01v8, whose larger VGS keeps the output
* low enough for the pass gate. The load is lvt to keep the pair's drains
* above their sources there.
XA1P  OTA1   VCOPY1 TAIL1 VSS sky130_fd_pr__nfet_01v8     w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA1N  GATE1  DREF1  TAIL1 VSS sky130_fd_pr__nfet_01v8     w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA1L  OTA1   OTA1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA1M  GATE1  OTA1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA1T  TAIL1  IBT    SW1   VSS sky130_fd_pr__nfet_01v8     w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA1S  SW1    SI1    VSS   VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XA1U  GATE1  SI1    VDD   VDD sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---------------------------------------------------------------- stage-1 divider
* The stage-1 copy is four fingers of M1, so its loop device is the input of
* a 4:1 PMOS mirror from VDD. The output quarter feeds a 1:1 NMOS mirror,
* which sinks the 1:100 current from ATEST through XT1N and XT1P. Both
* mirrors are long-channel and cascoded; the output PMOS works at the input's
* own VSD, through a cascode whose gate follows DREF1 down by one VGS.
* input, sixteen 5 by 2 um fingers, 180 uA
XP1   ICOPY1 GATE1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=16 mult=16
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XCC1  GATE1  ICOPY1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* output, four fingers, and its cascode
XP1O  CASP1  GATE1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=4 mult=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XP1C  MIR1   BIASP1 CASP1 VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 m=4 mult=4
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
* PMOS cascode gate, DREF1 less one VGS, 2.5 uA from one XMB finger
XF1   VDD    DREF1  BIASP1 VSS sky130_fd_pr__nfet_01v8    w=1 l=2    ad=0.29 as=0.29 pd=2.58  ps=2.58
XF1T  BIASP1 IBT    SW1   VSS sky130_fd_pr__nfet_01v8     w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS mirror, wide-swing cascode, 45 uA a side
XN1I  NIN1   MIR1   VSS   VSS sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1A  MIR1   BIASN1 NIN1  VSS sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1O  NOUT1  MIR1   VSS   VSS sky130_fd_pr__nfet_01v8     w=4 l=2 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1B  PASS1  BIASN1 NOUT1 VSS sky130_fd_pr__nfet_01v8     w=4 l=1 nf=1 m=2 mult=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode gate from two more fingers of the input PMOS, about 22 uA
XP1B  BIASN1 GATE1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XN1D  BIASN1 BIASN1 VSS   VSS sky130_fd_pr__nfet_01v8     w=2 l=4    ad=0.29 as=0.29 pd=2.58  ps=2.58

* stage-3 drain reference, tapped from SENSE
XRS3  SENSE  REF3   VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCF3  REF3   VSS    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* stage-3 loop OTA
* The stage-3 drain falls to 0.83 V (ss, 1.71 V, 85 C, high resistors),
* so this pair is lvt, which leaves the tail its headroom.
XA3P  OTA3   VCOPY3 TAIL3 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3N  GATE3  REF3   TAIL3 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 m=2 mult=2
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3L  OTA3   OTA3   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3M  GATE3  OTA3   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3T  TAIL3  IBT    SW3   VSS sky130_fd_pr__nfet_01v8     w=5 l=1    ad=1.45 as=1.45 pd=10.58 ps=10.58
XA3S  SW3    SI3    VSS   VSS sky130_fd_pr__nfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XA3U  GATE3  SI3    VDD   VDD sky130_fd_pr__pfet_01v8     w=1 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* stage-3 pass device and compensation
XP3   ICOPY3 GATE3  PASS3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 m=32 mult=32
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCC3  GATE3  ICOPY3 sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends lp_test
