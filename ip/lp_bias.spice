* ----------------------------------------------------------------------------
* lp_bias.spice  Reference mirrors and filtered gate bias
* ----------------------------------------------------------------------------

.subckt lp_bias IREF BIAS1 BIAS2 BIAS3 IBT EN SLEEP AWAKE VDD VSS

* ---------------------------------------------------------------- source sizes
* Each replica current is set by wsrcN alone. A source pair passes about
* 1 uA per um of wsrcN, against 50 uA in the reference pair (wsrc 50). The
* values put the RF devices on 4.5, 3.5 and 12 mA at tt with their drains at
* 1.19, 1.25 and 1.04 V, above the replicas, where DIBL adds current.
* To retune, scale wsrcN by the ratio of wanted to measured RF current.
.param wsrc1 = 211.6
.param wsrc2 = 172.3
.param wsrc3 = 599.6
.param nsrc1 = 40
.param nsrc2 = 32
.param nsrc3 = 120

* ---------------------------------------------------------------- NMOS mirrors
* reference, low-voltage cascode
* Rn lifts the cascode gate 0.3 V above the mirror gate, which leaves MN0
* about 0.1 V above Vdsat with no second reference current.
* The reference leg conducts asleep too, so that IREF and NG never move and
* the pin needs no recharge at wake-up. XSN0 is always on and gives MN0 the
* drop that XSN1 gives MN1.
XMNC0 NG    IREF  NS0  VSS  sky130_fd_pr__nfet_01v8 w=60  l=2    nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06
XSN0  NS0   VDD   NX0  VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN0  NX0   NG    VSS  VSS  sky130_fd_pr__nfet_01v8 w=60  l=2    nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06
XRN   IREF  NG    VSS       sky130_fd_pr__res_high_po w=1.41 l=24.85

* copies into the PMOS reference and the cascode bias
* Each leg is cut asleep by a series switch low in the stack, where its
* gate keeps over 1 V of drive at ss_cold.
XMNC1 GP    IREF  NS1  VSS  sky130_fd_pr__nfet_01v8 w=60  l=2    nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06
XSN1  NS1   AWAKE NX1  VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN1  NX1   NG    VSS  VSS  sky130_fd_pr__nfet_01v8 w=60  l=2    nf=12 ad=8.7    as=10.15  pd=63.48  ps=74.06
* cascode-gate leg, 40 uA
* At 40 uA GC is down about 35 ns after PD falls (ss_cold), well ahead of
* GP, so the cascode gate drops out of the wake-up chain.
XSN2  GC    AWAKE NX2  VSS  sky130_fd_pr__nfet_01v8 w=4   l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMN2  NX2   NG    VSS  VSS  sky130_fd_pr__nfet_01v8 w=48  l=2    nf=8  ad=6.96   as=8.7    pd=50.32  ps=62.9

* ---------------------------------------------------------------- PMOS sources
* Top devices run at 0.5 uA per um with L 1 and cascodes at 1 uA per um with
* L 0.5, so every |Vdsat| stays under 0.15 V at all corners. The long top
* devices halve the mirror mismatch.

* reference, 50 uA
XMP0  PX0   GP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=100 l=1    nf=20 ad=14.5   as=15.95  pd=105.8  ps=116.38
XMPC0 GP    GC    PX0  VDD  sky130_fd_pr__pfet_01v8 w=50  l=0.5  nf=10 ad=7.25   as=8.7    pd=52.9   ps=63.48

* cascode gate, 40 uA
* MPB runs at high density, so GC sits low enough to give the top devices
* about 0.2 V of VSD and the replicas room up to about 1.3 V at 1.66 V VDD.
XMPB  GC    GC    VDD  VDD  sky130_fd_pr__pfet_01v8 w=10  l=1    nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16

* replica sources
XMP1  PX1   GP    VDD  VDD  sky130_fd_pr__pfet_01v8 w={2*wsrc1} l=1 nf={2*nsrc1}
+ ad={0.29*wsrc1} as={0.29*wsrc1+0.29*wsrc1/nsrc1} pd={2*wsrc1+0.58*nsrc1} ps={(2*nsrc1+2)*(wsrc1/nsrc1+0.29)}
XMPC1 REP1  GC    PX1  VDD  sky130_fd_pr__pfet_01v8 w={wsrc1} l=0.5 nf={nsrc1}
+ ad={0.145*wsrc1} as={0.145*wsrc1+0.29*wsrc1/nsrc1} pd={wsrc1+0.29*nsrc1} ps={(nsrc1+2)*(wsrc1/nsrc1+0.29)}
XMP2  PX2   GP    VDD  VDD  sky130_fd_pr__pfet_01v8 w={2*wsrc2} l=1 nf={2*nsrc2}
+ ad={0.29*wsrc2} as={0.29*wsrc2+0.29*wsrc2/nsrc2} pd={2*wsrc2+0.58*nsrc2} ps={(2*nsrc2+2)*(wsrc2/nsrc2+0.29)}
XMPC2 REP2  GC    PX2  VDD  sky130_fd_pr__pfet_01v8 w={wsrc2} l=0.5 nf={nsrc2}
+ ad={0.145*wsrc2} as={0.145*wsrc2+0.29*wsrc2/nsrc2} pd={wsrc2+0.29*nsrc2} ps={(nsrc2+2)*(wsrc2/nsrc2+0.29)}
XMP3  PX3   GP    VDD  VDD  sky130_fd_pr__pfet_01v8 w={2*wsrc3} l=1 nf={2*nsrc3}
+ ad={0.29*wsrc3} as={0.29*wsrc3+0.29*wsrc3/nsrc3} pd={2*wsrc3+0.58*nsrc3} ps={(2*nsrc3+2)*(wsrc3/nsrc3+0.29)}
XMPC3 REP3  GC    PX3  VDD  sky130_fd_pr__pfet_01v8 w={wsrc3} l=0.5 nf={nsrc3}
+ ad={0.145*wsrc3} as={0.145*wsrc3+0.29*wsrc3/nsrc3} pd={wsrc3+0.29*nsrc3} ps={(nsrc3+2)*(wsrc3/nsrc3+0.29)}

* ---------------------------------------------------------------- replicas
* 1/20 of M1, M2 and M3 in their own finger widths (1.2, 2 and 1.6 um)
* Single fingers with mult, as the stage devices, so that replica and RF
* device take the same corner shift.
XMQ1  REP1  REP1  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1  m=5 mult=5 ad=0.2088 as=0.2088 pd=1.788 ps=1.788
XMQ2  REP2  REP2  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.18 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMQ3  REP3  REP3  VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1  m=5 mult=5 ad=0.2784 as=0.2784 pd=2.268 ps=2.268

* filters, 3.3 kohm and 10.5 pF
* Cf is set by wake-up. Every BIASx is within 12 mV about 450 ns after PD
* falls at ss_cold, against 950 ns with 30 pF. The supply sidebands rise
* by 1.1 dB at most, to -38.0 dBc.
* mult is the multiplier that the simulated kit models declare, and they
* scale the mismatch draw by it. ngspice drops an undeclared mf silently.
XRF1  REP1  BIAS1 VSS       sky130_fd_pr__res_high_po  w=1.41 l=13.1
XRF2  REP2  BIAS2 VSS       sky130_fd_pr__res_high_po  w=1.41 l=13.1
XRF3  REP3  BIAS3 VSS       sky130_fd_pr__res_high_po  w=1.41 l=13.1
XCF1  BIAS1 VSS             sky130_fd_pr__cap_mim_m3_1 w=30   l=25   mult=7 m=7
XCF2  BIAS2 VSS             sky130_fd_pr__cap_mim_m3_1 w=30   l=25   mult=7 m=7
XCF3  BIAS3 VSS             sky130_fd_pr__cap_mim_m3_1 w=30   l=25   mult=7 m=7

* ---------------------------------------------------------------- power-down clamps
* Asleep, both gates of every PMOS stack sit at VDD, and the replicas pull
* the filters, the RF gates and the copy gates to VSS through Rf and Rb.
XSPP  GP    AWAKE VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSPC  GC    AWAKE VDD  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSR1  REP1  SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSR2  REP2  SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSR3  REP3  SLEEP VSS  VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------- test tail
* 10 uA, switched off with EN low
XMP4  PX4   GP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=20  l=1    nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74
XMPC4 PY4   GC    PX4  VDD  sky130_fd_pr__pfet_01v8 w=10  l=0.5  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16
XMPS  IBT   ENB   PY4  VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.18 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* enable inverter
XMPI  ENB   EN    VDD  VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMNI  ENB   EN    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---------------------------------------------------------------- wire loads
* estimated wire loads, removed once the cell is drawn
CW1   IREF  VSS 10f
CW2   NG    VSS 10f
CW3   GP    VSS 30f
CW4   GC    VSS 30f
CW5   REP1  VSS 15f
CW6   REP2  VSS 15f
CW7   REP3  VSS 15f
CW8   BIAS1 VSS 20f
CW9   BIAS2 VSS 20f
CW10  BIAS3 VSS 20f
CW11  IBT   VSS 10f
CW12  SLEEP VSS 20f
CW13  AWAKE VSS 20f
CW14  NS1   VSS 5f
CW15  NX2   VSS 5f

.ends lp_bias
