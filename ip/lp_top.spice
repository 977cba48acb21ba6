* ----------------------------------------------------------------------------
* lp_top.spice  ladder-pulse driver amplifier, whole IP
* ----------------------------------------------------------------------------

.include ip/lp_core.spice
.include build/rtl/lp_decode.spice

* ---------------------------------------------------------------- IP
.subckt lp_top RFIN RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 PD ATEST
XCORE   RFIN RFOUT VDD VSS bias1 bias2 bias3 icopy1 icopy3 dref1 d1 d1 d3    lp_core
XBIAS   IREF bias1 bias2 bias3 ibt en sleep awake VDD VSS                  lp_bias
XTEST   d3 icopy1 icopy3 dref1 icopy1 icopy3 ibt sdet srep si1 si3 en ATEST VDD VSS lp_test
XDECODE TEST_EN SEL1 SEL0 PD en sdet srep si1 si3 sleep awake VDD VSS      lp_decode
.ends lp_top
