* ----------------------------------------------------------------------------
* lp_stage1.spice  First gain stage with input match and feedback
* ----------------------------------------------------------------------------

.subckt lp_stage1 IN D FB LD BIAS ICOPY DREF VSS

* input coupling and match
* CSH (133 fF) and L1 form the L-section from the feedback-set gate resistance
* down to 50 ohm. C1 only blocks DC. Every MIM names its top plate first; the
* bottom plate sits on the lower-impedance node, here IN, where CSH absorbs it.
* C1 is drawn as two 30 by 16.51 um units (990.6 um2 against 990.4 for one
* 31.47 um square), because Magic's MIM generator stops at 30 um.
XC1A  G     IN    sky130_fd_pr__cap_mim_m3_1 w=30    l=16.51
XC1B  G     IN    sky130_fd_pr__cap_mim_m3_1 w=30    l=16.51
XCSH  IN    VSS   sky130_fd_pr__cap_mim_m3_1 w=8     l=8

* DC bleed, 3 kohm
* Keeps RFIN from floating when the board AC-couples it.
XRBL  IN    VSS   VSS sky130_fd_pr__res_high_po w=1.41 l=11.6

* gate bias, 750 ohm
XRB1  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=2.05

* shunt feedback, 400 ohm and 0.4 pF
* Rb1 Cfb is 300 ps to keep supply ripple on D off the gate.
XR1   FB    FBM   VSS sky130_fd_pr__res_high_po w=2.85 l=2.25
XCFB  G     FBM   sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* RF device, 100 fingers of 1.2 um
* 37 uA/um holds gm1 above 27 mS at every corner for the match.
* Written as m=100 single fingers with mult=100: the kit's corner shift of
* Vth follows the instance width, and the drawn fingers are extracted one by
* one, while mult keeps the mismatch of the whole 120 um.
XM1   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 m=100 mult=100
+ ad=0.174 as=0.1775 pd=1.49 ps=1.52

* load, 130 ohm as four 520 ohm segments
* The load carries the full drain current, so it is split into 5.73 um segments.
XR2A  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2B  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2C  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88
XR2D  D     LD    VSS sky130_fd_pr__res_high_po w=5.73 l=7.88

* current copy, four fingers of M1
* The copy's drain is ICOPY itself. The copy loop in lp_test pins it to DREF,
* so that the copy works at its stage's own drain voltage. Four fingers in
* M1's row average the one-finger mismatch, and lp_test divides their sum by
* four.
XM1C  ICOPY BIAS  VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 m=4 mult=4
+ ad=0.174 as=0.1775 pd=1.49 ps=1.52

* drain reference, 20 kohm
* Placed beside D, so that the route to the copy loop carries no RF and D
* sees the resistor alone. The filter capacitor sits in lp_test.
XRS   D     DREF  VSS sky130_fd_pr__res_high_po w=0.35 l=19

.ends lp_stage1
