* The cells of bench power
* lp_stage1
.subckt lp_stage1 IN D LD BIAS VSS
.ends lp_stage1
* lp_bias
.subckt lp_bias REP BIAS VSS
.ends lp_bias
