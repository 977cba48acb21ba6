* The cells of bench core
* lp_stage1, extracted by Magic
.subckt lp_stage1 IN D LD BIAS VSS
.ends lp_stage1
