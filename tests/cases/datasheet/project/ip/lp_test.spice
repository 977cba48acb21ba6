* ----------------------------------------------------------------------------
* lp_test.spice  Example test block for the datasheet tests
* ----------------------------------------------------------------------------
.subckt lp_test SENSE SLP VSS
XRF   SENSE SLP   VSS sky130_fd_pr__res_high_po w=0.35 l=19
XCF   SLP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lp_test
