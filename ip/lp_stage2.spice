* ----------------------------------------------------------------------------
* lp_stage2.spice  Second gain stage, peaked at the upper band edge
* ----------------------------------------------------------------------------

.subckt lp_stage2 IN D LD BIAS VSS

* coupling and gate bias, 0.4 pF and 750 ohm (300 ps)
XCC2  G     IN    sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
XRB2  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=2.05

* RF device, 20 fingers of 2 um
* single fingers, as in lp_stage1
XM2   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1 m=20 mult=20
+ ad=0.29 as=0.319 pd=2.29 ps=2.52

* load, 150 ohm as three 450 ohm segments
XR3A  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=6.65
XR3B  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=6.65
XR3C  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=6.65

.ends lp_stage2
