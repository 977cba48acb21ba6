* ----------------------------------------------------------------------------
* lp_top.spice  ladder-pulse driver amplifier, whole IP
* ----------------------------------------------------------------------------

.include ip/lp_ind.spice
.include build/rtl/lp_decode.spice

* ---------------------------------------------------------------- RF chain
* The stage-1 feedback end FB is a port of lp_core so that the loop bench
* can open the loop there; lp_top ties it to D1.
.subckt lp_core RFIN RFOUT VDD VSS BIAS1 BIAS2 BIAS3 ICOPY1 ICOPY3 D1 FB1 D3
+ l1=2.5n l2=1.5n l3=3.5n l4=1.5n
XL1  RFIN in1      lp_ind l={l1}
XS1  in1 D1 FB1 ld1 BIAS1 ICOPY1 VSS      lp_stage1
XL2  VDD ld1       lp_ind l={l2}
XS2  D1 d2 ld2 BIAS2 VSS                  lp_stage2
XL3  VDD ld2       lp_ind l={l3}
XS3  d2 D3 ld3 RFOUT BIAS3 ICOPY3 VSS     lp_stage3
XL4  VDD ld3       lp_ind l={l4}
.ends lp_core

* ---------------------------------------------------------------- IP
.subckt lp_top RFIN RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 ATEST
XCORE   RFIN RFOUT VDD VSS bias1 bias2 bias3 icopy1 icopy3 d1 d1 d3   lp_core
XBIAS   IREF bias1 bias2 bias3 ibt en VDD VSS                       lp_bias
XTEST   d3 icopy1 icopy3 ibt sdet srep si1 si3 en ATEST VDD VSS     lp_test
XDECODE TEST_EN SEL1 SEL0 en sdet srep si1 si3 VDD VSS              lp_decode
.ends lp_top
