* ----------------------------------------------------------------------------
* lp_stage2.spice  Second gain stage, peaked at the upper band edge
* ----------------------------------------------------------------------------

.subckt lp_stage2 IN D LD BIAS VSS

* coupling and gate bias, 0.4 pF and 750 ohm (300 ps)
XCC2  IN    G     sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XRB2  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=2.05

* RF device, 20 fingers of 2 um
XM2   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.18 nf=20
+ ad=5.8 as=6.38 pd=45.8 ps=50.38

* load, 150 ohm as three 450 ohm segments
XR3A  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=6.65
XR3B  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=6.65
XR3C  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=6.65

* estimated wire loads, removed once the cell is drawn
CWG   G     VSS   10f
CWD   D     VSS   15f
CWLD  LD    VSS   10f

.ends lp_stage2
