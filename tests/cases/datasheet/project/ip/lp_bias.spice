* ----------------------------------------------------------------------------
* lp_bias.spice  Example bias block for the datasheet tests
* ----------------------------------------------------------------------------
.subckt lp_bias REP BIAS VSS
XRF1  REP   BIAS  VSS sky130_fd_pr__res_high_po w=1.41 l=13.1 m=2
XCF1  BIAS  VSS   sky130_fd_pr__cap_mim_m3_1 w=30 l=25 mult=20 m=20
.ends lp_bias
