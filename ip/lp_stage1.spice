* placeholder
.subckt lp_stage1 IN D FB LD BIAS ICOPY VSS
.ends lp_stage1
