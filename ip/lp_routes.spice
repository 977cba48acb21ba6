* ----------------------------------------------------------------------------
* lp_routes.spice  Estimated loads of the routes between blocks
* ----------------------------------------------------------------------------

* From the floorplan in the design notes at 0.1 fF/um. Only the benches that
* wire the blocks without lp_macro place this cell; lp_macro's routes are
* drawn and extracted. The D3 to SENSE route is lp_core's CW3.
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
