* ----------------------------------------------------------------------------
* lp_stage3.spice  Output stage driving 50 ohm through a series MIM
* ----------------------------------------------------------------------------

.subckt lp_stage3 IN D LD OUT BIAS ICOPY VSS

* coupling and gate bias, 0.6 pF and 500 ohm (300 ps)
XCC3  G     IN    sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XRB3  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=0.96

* RF device, 100 fingers of 1.6 um
* The width keeps the bias replica's VGS at 1.0 V or less at ss_cold.
* single fingers, as in lp_stage1
XM3   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1 m=100 mult=100
+ ad=0.232 as=0.2366 pd=1.89 ps=1.93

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

* output coupling, 2 pF, bottom plate on OUT
* Drawn as two 22.25 um units, since Magic's MIM generator stops at 30 um.
XC2A  D     OUT   sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
XC2B  D     OUT   sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

* DC bleed, 3 kohm
* Keeps RFOUT from floating when the board AC-couples it.
XRBL  OUT   VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=11.6

* current copy, one finger of M3
* The copy's drain is ICOPY itself, pinned to the stage drain by the copy
* loop in lp_test.
XM3C  ICOPY BIAS  VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1
+ ad=0.464 as=0.464 pd=3.78 ps=3.78

.ends lp_stage3
