* ----------------------------------------------------------------------------
* lp_stage1.spice  First gain stage with input match and feedback
* ----------------------------------------------------------------------------

.subckt lp_stage1 IN D FB LD BIAS ICOPY VSS

* input coupling and match
* CSH (133 fF) and L1 form the L-section from the feedback-set gate resistance
* down to 50 ohm. C1 only blocks DC.
XC1   IN    G     sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XCSH  IN    VSS   sky130_fd_pr__cap_mim_m3_1 w=8     l=8

* gate bias, 750 ohm
XRB1  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=2.05

* shunt feedback, 400 ohm and 0.4 pF
* Rb1 Cfb is 300 ps to keep supply ripple on D off the gate.
XR1   FB    FBM   VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
XCFB  FBM   G     sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* RF device, 100 fingers of 1.2 um
* 37 uA/um holds gm1 above 27 mS at every corner for the match.
XM1   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=0.18 nf=100
+ ad=17.4 as=17.748 pd=149 ps=151.98

* load, 130 ohm as four 520 ohm segments
* The load carries the full drain current, so it is split into 5.73 um segments.
XR2A  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2B  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2C  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2D  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88

* current copy, one finger of M1
XM1C  ICOPY BIAS  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98

* estimated wire loads, removed once the cell is drawn
CWIN  IN    VSS   10f
CWG   G     VSS   10f
CWD   D     VSS   20f
CWLD  LD    VSS   10f

.ends lp_stage1
