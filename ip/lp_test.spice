* ----------------------------------------------------------------------------
* lp_test.spice  Envelope detector, replica and test mux
* ----------------------------------------------------------------------------

.subckt lp_test SENSE ICOPY1 ICOPY3 IBT SDET SREP SI1 SI3 EN ATEST VDD VSS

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
* IBT flows into the diode MB, whose gate line feeds both tails 1:1.
XMB   IBT   IBT  VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMOFF IBT   ENB  VSS VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- detector
* Keep MD small: its gate hangs on the stage-3 drain and loads the RF output.
XMD   VDD   SENSE DET VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTD  DET   IBT   VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCD   DET   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- replica
XRF   SENSE SLP   VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCF   SLP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMR   VDD   SLP   REP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTR  REP   IBT   VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCR   REP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---------------------------------------------------------------- ATEST mux
XTDN  DET    SDET  ATEST VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTDP  DET    SDETB ATEST VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTRN  REP    SREP  ATEST VSS sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTRP  REP    SREPB ATEST VDD sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT1N  ICOPY1 SI1   ATEST VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XT1P  ICOPY1 SI1B  ATEST VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XT3N  ICOPY3 SI3   ATEST VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XT3P  ICOPY3 SI3B  ATEST VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ---------------------------------------------------------------- wire loads
* Estimated wire loads, removed once the cell is drawn.
CWS   SENSE  VSS 10f
CWD   DET    VSS 10f
CWR   REP    VSS 10f
CWB   IBT    VSS 10f
CWA   ATEST  VSS 30f
CW1   ICOPY1 VSS 10f
CW3   ICOPY3 VSS 10f

.ends lp_test
