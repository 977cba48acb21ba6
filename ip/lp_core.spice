* ----------------------------------------------------------------------------
* lp_core.spice  RF chain: three stages and their peaking inductors
* ----------------------------------------------------------------------------

.include ip/lp_ind.spice

* The stage-1 feedback end FB is a port of lp_core so that the loop bench
* can open the loop there; lp_top ties it to D1.
* L2 to L4 were raised with the drawn stages' capacitance, which keeps the
* group delay flat and restores the gain that the layout took.
.subckt lp_core RFIN RFOUT VDD VSS BIAS1 BIAS2 BIAS3 ICOPY1 ICOPY3 DREF1 D1 FB1 D3
+ l1=2.5n l2=2.2n l3=5.0n l4=2.2n
XL1  RFIN in1      lp_ind l={l1}
XS1  in1 D1 FB1 ld1 BIAS1 ICOPY1 DREF1 VSS lp_stage1
XL2  VDD ld1       lp_ind l={l2}
XS2  D1 d2 ld2 BIAS2 VSS                  lp_stage2
XL3  VDD ld2       lp_ind l={l3}
XS3  d2 D3 ld3 RFOUT BIAS3 ICOPY3 VSS     lp_stage3
XL4  VDD ld3       lp_ind l={l4}

* estimated wire loads between the drawn stages and to the detector gate
CW1  D1  VSS  5f
CW2  d2  VSS  5f
CW3  D3  VSS  10f
.ends lp_core
