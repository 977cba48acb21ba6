* ----------------------------------------------------------------------------
* lp_macro.spice  Assembled macro, every block but the inductors
* ----------------------------------------------------------------------------

* IN is the inner end of L1 and LD1 to LD3 the load ends of L2 to L4. The
* routes between blocks are drawn and extracted, so no load is estimated
* here. Each copy loop senses its copy drain on the copy's own net.
.subckt lp_macro IN LD1 LD2 LD3 RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 PD ATEST
XS1     IN d1 d1 LD1 bias1 icopy1 dref1 VSS                               lp_stage1
XS2     d1 d2 LD2 bias2 VSS                                               lp_stage2
XS3     d2 d3 LD3 RFOUT bias3 icopy3 VSS                                  lp_stage3
XBIAS   IREF bias1 bias2 bias3 ibt en sleep awake VDD VSS                 lp_bias
XTEST   d3 icopy1 icopy3 dref1 icopy1 icopy3 ibt sdet srep si1 si3 en ATEST VDD VSS lp_test
XDECODE TEST_EN SEL1 SEL0 PD en sdet srep si1 si3 sleep awake VDD VSS     lp_decode
.ends lp_macro
