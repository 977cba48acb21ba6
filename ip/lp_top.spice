* ----------------------------------------------------------------------------
* lp_top.spice  ladder-pulse driver amplifier, whole IP
* ----------------------------------------------------------------------------

.include ip/lp_core.spice
.include build/rtl/lp_decode.spice

* ---------------------------------------------------------------- routes
* Estimated loads of the routes between blocks, from the floorplan in the
* design notes at 0.1 fF/um, until an assembled layout is extracted. The
* benches that wire the blocks themselves place this cell too. The D3 to
* SENSE route is lp_core's CW3.
.subckt lp_routes BIAS1 BIAS2 BIAS3 IBT EN SLEEP AWAKE SDET SREP SI1 SI3
+ ICOPY1 ICOPY3 DREF1 ATEST VSS
* bias block to the stages, 165, 220 and 250 um
CRB1  BIAS1  VSS  17f
CRB2  BIAS2  VSS  22f
CRB3  BIAS3  VSS  25f
* bias block to the test block, 405 um
CRIB  IBT    VSS  41f
* decoder to the bias and test blocks, 420, 155 and 295 um
CREN  EN     VSS  42f
CRSL  SLEEP  VSS  16f
CRAW  AWAKE  VSS  30f
* decoder to the test block, 125 to 150 um
CRSD  SDET   VSS  15f
CRSR  SREP   VSS  15f
CRS1  SI1    VSS  15f
CRS3  SI3    VSS  15f
* stages to the test block's right edge, 360, 240 and 400 um
CRC1  ICOPY1 VSS  36f
CRC3  ICOPY3 VSS  24f
CRD1  DREF1  VSS  40f
* test block to the pin, 60 um
CRAT  ATEST  VSS  6f
.ends lp_routes

* ---------------------------------------------------------------- IP
* Each copy loop senses its copy drain (VCOPY1, VCOPY3 of lp_test) on the
* copy's own net, which the loop bench opens.
.subckt lp_top RFIN RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 PD ATEST
XCORE   RFIN RFOUT VDD VSS bias1 bias2 bias3 icopy1 icopy3 dref1 d1 d1 d3    lp_core
XBIAS   IREF bias1 bias2 bias3 ibt en sleep awake VDD VSS                  lp_bias
XTEST   d3 icopy1 icopy3 dref1 icopy1 icopy3 ibt sdet srep si1 si3 en ATEST VDD VSS lp_test
XDECODE TEST_EN SEL1 SEL0 PD en sdet srep si1 si3 sleep awake VDD VSS      lp_decode
XROUTES bias1 bias2 bias3 ibt en sleep awake sdet srep si1 si3 icopy1 icopy3 dref1 ATEST VSS
+ lp_routes
.ends lp_top
