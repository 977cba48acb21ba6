* ----------------------------------------------------------------------------
* lp_stage1.spice  First gain stage with input match and feedback
* ----------------------------------------------------------------------------

.subckt lp_stage1 IN D FB LD BIAS ICOPY VSS

* input coupling and match
XC1   IN    G     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCSH  IN    VSS   sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* gate bias
XRB1  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=2.05

* shunt feedback
XR1   FB    FBM   VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
XCFB  FBM   G     sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* RF device, 100 fingers of 1.2 um
XM1   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=100
+ ad=17.4 as=17.748 pd=149 ps=151.98

* load, four 520 ohm segments in parallel
XR2A  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2B  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2C  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2D  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88

* 1:100 current copy, one finger of M1
XM1C  ICOPY BIAS  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

* estimated wire loads, removed once the cell is drawn
CWIN  IN    VSS   10f
CWG   G     VSS   10f
CWD   D     VSS   20f
CWLD  LD    VSS   10f

.ends lp_stage1
