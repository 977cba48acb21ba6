* ----------------------------------------------------------------------------
* lp_top.spice  Example top cell for the datasheet tests
* ----------------------------------------------------------------------------
.subckt lp_top RFIN RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 PD ATEST
.ends lp_top
