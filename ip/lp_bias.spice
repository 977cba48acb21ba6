* ----------------------------------------------------------------------------
* lp_bias.spice  Reference mirrors and filtered gate bias
* ----------------------------------------------------------------------------

.subckt lp_bias IREF BIAS1 BIAS2 BIAS3 IBT EN SLEEP AWAKE VDD VSS

* Every mirror ratio is a finger count. The devices are written as single
* fingers with m and mult, as the stage devices are: the kit's corner shift
* follows the instance width, and Magic extracts the drawn fingers one by one.

* ---------------------------------------------------------------- NMOS mirrors
* one row of 5 um fingers at L 2, MN0 and MN1 interleaved in pairs

* reference, low-voltage cascode
* Rn lifts the cascode gate 0.3 V above the mirror gate, which leaves MN0
* about 0.1 V above Vdsat with no second reference current.
* The reference leg conducts asleep too, so that IREF and NG never move and
* the pin needs no recharge at wake-up. XSN0 is always on and gives MN0 the
* drop that XSN1 gives MN1.
XMNC0 NG    IREF  NS0   VSS sky130_fd_pr__nfet_01v8 w=5    l=2    nf=1 m=12 mult=12 ad=0.725  as=0.725  pd=5.29 ps=5.29
XSN0  NS0   VDD   NX0   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN0  NX0   NG    VSS   VSS sky130_fd_pr__nfet_01v8 w=5    l=2    nf=1 m=12 mult=12 ad=0.725  as=0.725  pd=5.29 ps=5.29
XRN   IREF  NG    VSS       sky130_fd_pr__res_high_po w=1.41 l=24.85

* copies into the PMOS reference and the cascode bias
* Each leg is cut asleep by a series switch low in the stack, where its
* gate keeps over 1 V of drive at ss_cold.
XMNC1 GP    IREF  NS1   VSS sky130_fd_pr__nfet_01v8 w=5    l=2    nf=1 m=12 mult=12 ad=0.725  as=0.725  pd=5.29 ps=5.29
XSN1  NS1   AWAKE NX1   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN1  NX1   NG    VSS   VSS sky130_fd_pr__nfet_01v8 w=5    l=2    nf=1 m=12 mult=12 ad=0.725  as=0.725  pd=5.29 ps=5.29

* cascode-gate leg, 10 fingers for 42 uA
* GC is down about 35 ns after PD falls (ss_cold), well ahead of GP, so the
* cascode gate drops out of the wake-up chain.
XSN2  GC    AWAKE NX2   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58 ps=8.58
XMN2  NX2   NG    VSS   VSS sky130_fd_pr__nfet_01v8 w=5    l=2    nf=1 m=10 mult=10 ad=0.725  as=0.725  pd=5.29 ps=5.29

* ---------------------------------------------------------------- PMOS sources
* 5 um fingers, 2.5 uA a top finger at L 1 and 5 uA a cascode finger at
* L 0.5, so every |Vdsat| stays under 0.15 V at all corners. The long top
* devices halve the mirror mismatch. Each replica source is split into two
* halves placed either side of MP0, so that a linear gradient cancels.

* reference, 50 uA
XMP0  PX0   GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=20 mult=20 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPC0 GP    GC    PX0   VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=10 mult=10 ad=0.725  as=0.725  pd=5.29 ps=5.29

* cascode gate
* MPB runs at high density, so GC sits low enough to give the top devices
* about 0.2 V of VSD and the replicas room up to about 1.3 V at 1.66 V VDD.
XMPB  GC    GC    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=2  mult=2  ad=0.725  as=0.725  pd=5.29 ps=5.29

* stage-1 replica source, 83 fingers
XMP1A  PX1A GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=42 mult=42 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPC1A REP1 GC    PX1A  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=21 mult=21 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMP1B  PX1B GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=41 mult=41 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPC1B REP1 GC    PX1B  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=21 mult=21 ad=0.725  as=0.725  pd=5.29 ps=5.29

* stage-2 replica source, 67 fingers
XMP2A  PX2A GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=34 mult=34 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPC2A REP2 GC    PX2A  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=17 mult=17 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMP2B  PX2B GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=33 mult=33 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPC2B REP2 GC    PX2B  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=17 mult=17 ad=0.725  as=0.725  pd=5.29 ps=5.29

* stage-3 replica source, 238 fingers
XMP3A  PX3A GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=119 mult=119 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMPC3A REP3 GC    PX3A  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=60 mult=60  ad=0.725 as=0.725 pd=5.29 ps=5.29
XMP3B  PX3B GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=119 mult=119 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMPC3B REP3 GC    PX3B  VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=60 mult=60  ad=0.725 as=0.725 pd=5.29 ps=5.29

* ---------------------------------------------------------------- replicas
* 1/20 of M1, M2 and M3 in their own finger widths (1.2, 2 and 1.6 um)
XMQ1  REP1  REP1  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.2  l=0.18 nf=1 m=5 mult=5 ad=0.174  as=0.174  pd=1.49 ps=1.49
XMQ2  REP2  REP2  VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.18 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMQ3  REP3  REP3  VSS   VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.18 nf=1 m=5 mult=5 ad=0.232  as=0.232  pd=1.89 ps=1.89

* filters, 3.3 kohm and 10.5 pF
* Cf is set by wake-up. Every BIASx is within 12 mV about 450 ns after PD
* falls at ss_cold, against 950 ns with 30 pF. The supply sidebands rise
* by 1.1 dB at most, to -38.0 dBc. Each Cf is seven 30 by 25 um units.
XRF1  REP1  BIAS1 VSS       sky130_fd_pr__res_high_po  w=1.41 l=13.1
XRF2  REP2  BIAS2 VSS       sky130_fd_pr__res_high_po  w=1.41 l=13.1
XRF3  REP3  BIAS3 VSS       sky130_fd_pr__res_high_po  w=1.41 l=13.1
XCF1  BIAS1 VSS             sky130_fd_pr__cap_mim_m3_1 w=30   l=25   mult=7 m=7
XCF2  BIAS2 VSS             sky130_fd_pr__cap_mim_m3_1 w=30   l=25   mult=7 m=7
XCF3  BIAS3 VSS             sky130_fd_pr__cap_mim_m3_1 w=30   l=25   mult=7 m=7

* ---------------------------------------------------------------- power-down clamps
* Asleep, both gates of every PMOS stack sit at VDD, and the replicas pull
* the filters, the RF gates and the copy gates to VSS through Rf and Rb.
XSPP  GP    AWAKE VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XSPC  GC    AWAKE VDD   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XSR1  REP1  SLEEP VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XSR2  REP2  SLEEP VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58
XSR3  REP3  SLEEP VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---------------------------------------------------------------- test tail
* 10 uA, switched off with EN low
XMP4  PX4   GP    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=1    nf=1 m=4 mult=4 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPC4 PY4   GC    PX4   VDD sky130_fd_pr__pfet_01v8 w=5    l=0.5  nf=1 m=2 mult=2 ad=0.725  as=0.725  pd=5.29 ps=5.29
XMPS  IBT   ENB   PY4   VDD sky130_fd_pr__pfet_01v8 w=2    l=0.18 nf=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* enable inverter
XMPI  ENB   EN    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMNI  ENB   EN    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lp_bias
