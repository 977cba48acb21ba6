* The cells of bench wake
* lp_stage1, extracted by the project
.subckt lp_stage1 IN D LD BIAS VSS
.ends lp_stage1
* lp_bias
.subckt lp_bias REP BIAS VSS
.ends lp_bias
