* placeholder
.subckt lp_stage2 IN D LD BIAS VSS
.ends lp_stage2
