* ----------------------------------------------------------------------------
* lp_stage1.spice  Example stage for the datasheet tests
* ----------------------------------------------------------------------------
.subckt lp_stage1 IN D LD BIAS VSS
XC1A  G     IN    sky130_fd_pr__cap_mim_m3_1 w=30 l=16.51
XRB1  BIAS  G     VSS sky130_fd_pr__res_high_po w=1.41 l=2.05
XM1   D     G     VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 m=100 mult=100
XR2A  D     LD    VSS sky130_fd_pr__res_high_po
+ w=5.73 l=7.88
.ends lp_stage1
