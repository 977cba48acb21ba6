* placeholder
.subckt lp_stage3 IN D LD OUT BIAS ICOPY VSS
.ends lp_stage3
