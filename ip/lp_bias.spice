* ----------------------------------------------------------------------------
* lp_bias.spice  Reference mirrors and filtered gate bias
* ----------------------------------------------------------------------------

.subckt lp_bias IREF BIAS1 BIAS2 BIAS3 IBT EN VDD VSS

* source pair widths
* Each PMOS source pair passes about 1 uA per um of width against the 50 uA
* reference pair (W 50). The width sets the replica current, which is chosen
* so that the RF device, with its drain 0.3 to 0.5 V above the replica, lands
* on its table current at tt (DIBL). Retune here: top and cascode follow.
.param wsrc1 = 206
.param wsrc2 = 168
.param wsrc3 = 599
.param nsrc1 = 40
.param nsrc2 = 32
.param nsrc3 = 120

* NMOS reference, low-voltage cascode
* Rn lifts the cascode gate above the mirror gate, so MN0 sits near 0.2 V of
* VDS with no second reference current.
XMNC0 NG    IREF NX0 VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMN0  NX0   NG   VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRN   IREF  NG   VSS     sky130_fd_pr__res_high_po w=1.41 l=20.5

* NMOS copies into the PMOS reference and the cascode bias
XMNC1 GP    IREF NX1 VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMN1  NX1   NG   VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XMN2  GC    NG   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PMOS reference, 50 uA
XMP0  PX0   GP   VDD VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMPC0 GP    GC   PX0 VDD sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* PMOS cascode gate, 10 uA
* A long diode sits about 0.25 V of source-drain drop above the cascode VSG.
XMPB  GC    GC   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica sources
XMP1  PX1   GP   VDD VDD sky130_fd_pr__pfet_01v8 w={wsrc1} l=0.5 nf={nsrc1}
+ ad={0.145*wsrc1} as={0.145*wsrc1+0.29*wsrc1/nsrc1} pd={wsrc1+0.29*nsrc1} ps={(nsrc1+2)*(wsrc1/nsrc1+0.29)}
XMPC1 REP1  GC   PX1 VDD sky130_fd_pr__pfet_01v8 w={wsrc1} l=0.5 nf={nsrc1}
+ ad={0.145*wsrc1} as={0.145*wsrc1+0.29*wsrc1/nsrc1} pd={wsrc1+0.29*nsrc1} ps={(nsrc1+2)*(wsrc1/nsrc1+0.29)}
XMP2  PX2   GP   VDD VDD sky130_fd_pr__pfet_01v8 w={wsrc2} l=0.5 nf={nsrc2}
+ ad={0.145*wsrc2} as={0.145*wsrc2+0.29*wsrc2/nsrc2} pd={wsrc2+0.29*nsrc2} ps={(nsrc2+2)*(wsrc2/nsrc2+0.29)}
XMPC2 REP2  GC   PX2 VDD sky130_fd_pr__pfet_01v8 w={wsrc2} l=0.5 nf={nsrc2}
+ ad={0.145*wsrc2} as={0.145*wsrc2+0.29*wsrc2/nsrc2} pd={wsrc2+0.29*nsrc2} ps={(nsrc2+2)*(wsrc2/nsrc2+0.29)}
XMP3  PX3   GP   VDD VDD sky130_fd_pr__pfet_01v8 w={wsrc3} l=0.5 nf={nsrc3}
+ ad={0.145*wsrc3} as={0.145*wsrc3+0.29*wsrc3/nsrc3} pd={wsrc3+0.29*nsrc3} ps={(nsrc3+2)*(wsrc3/nsrc3+0.29)}
XMPC3 REP3  GC   PX3 VDD sky130_fd_pr__pfet_01v8 w={wsrc3} l=0.5 nf={nsrc3}
+ ad={0.145*wsrc3} as={0.145*wsrc3+0.29*wsrc3/nsrc3} pd={wsrc3+0.29*nsrc3} ps={(nsrc3+2)*(wsrc3/nsrc3+0.29)}

* diode replicas, 1/20 of M1, M2, M3 in 2 um fingers
XMQ1  REP1  REP1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMQ2  REP2  REP2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3  REP3  REP3 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.18 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* gate bias filters, 3.3 kohm and 30 pF
XRF1  REP1  BIAS1 VSS    sky130_fd_pr__res_high_po w=1.41 l=13.1
XRF2  REP2  BIAS2 VSS    sky130_fd_pr__res_high_po w=1.41 l=13.1
XRF3  REP3  BIAS3 VSS    sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF1  BIAS1 VSS          sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=20 m=20
XCF2  BIAS2 VSS          sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=20 m=20
XCF3  BIAS3 VSS          sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=20 m=20

* test tail current, 10 uA, off with EN low
XMP4  PX4   GP   VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPC4 PY4   GC   PX4 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPS  IBT   ENB  PY4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI  ENB   EN   VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI  ENB   EN   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

.ends lp_bias
