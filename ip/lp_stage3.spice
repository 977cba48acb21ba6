* ----------------------------------------------------------------------------
* lp_stage3.spice  Output stage driving 50 ohm through a series MIM
* ----------------------------------------------------------------------------

.subckt lp_stage3 IN D LD OUT BIAS ICOPY VSS

* coupling and gate bias, 0.6 pF and 500 ohm (300 ps)
XCC3  IN    G     sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XRB3  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=0.96

* RF device, 100 fingers of 1.6 um
* The width keeps the bias replica's VGS at 1.0 V or less at ss_cold.
XM3   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.18 nf=100
+ ad=23.2 as=23.664 pd=189 ps=192.78

* load, 60 ohm as ten 600 ohm segments
XR4A  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4B  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4C  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4D  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4E  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4F  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4G  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4H  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4I  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29
XR4J  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=9.29

* output coupling, 2 pF
XC2   D     OUT   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* current copy, one finger of M3
XM3C  ICOPY BIAS  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78

* estimated wire loads, removed once the cell is drawn
CWG   G     VSS   10f
CWD   D     VSS   30f
CWLD  LD    VSS   15f
CWOUT OUT   VSS   15f

.ends lp_stage3
