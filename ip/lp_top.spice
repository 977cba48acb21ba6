* ----------------------------------------------------------------------------
* lp_top.spice  ladder-pulse driver amplifier, whole IP
* ----------------------------------------------------------------------------

* lp_core is not placed here. It stays included for the loop benches, which
* wire the stages with their estimated loads and open the stage-1 loop.
.include ip/lp_core.spice
.include ip/lp_macro.spice
.include build/rtl/lp_decode.spice

* ---------------------------------------------------------------- IP
* The four inductors take lp_core's values.
.subckt lp_top RFIN RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 PD ATEST
XL1     RFIN in1  lp_ind l=2.5n
XL2     VDD  ld1  lp_ind l=2.2n
XL3     VDD  ld2  lp_ind l=5.0n
XL4     VDD  ld3  lp_ind l=2.2n
XMACRO  in1 ld1 ld2 ld3 RFOUT VDD VSS IREF TEST_EN SEL1 SEL0 PD ATEST lp_macro
.ends lp_top
