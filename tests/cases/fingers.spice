* four-finger device, a copy finger, a dummy and a resistor, as Magic writes them
.subckt cell D G ICOPY VSS
X0 D g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X1 VSS g D VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X2 D g VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X3 VSS g D VSS sky130_fd_pr__nfet_01v8
+ ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X4 ICOPY G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=0.18
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=9.3 ps=40.1 w=2 l=0.18
X6 G g VSS sky130_fd_pr__res_high_po_1p41 l=2.05
Cw0 D VSS 1.76e-14
.ends
