* The cells of bench loop
* lp_stage1, extracted by the project
.subckt lp_stage1 IN D LD BIAS VSS
.ends lp_stage1
* lp_bias
.subckt lp_bias REP BIAS VSS
.ends lp_bias
* sky130_fd_sc_hd__buf_2
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends sky130_fd_sc_hd__buf_2
