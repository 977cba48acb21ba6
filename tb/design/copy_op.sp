* lp_test divider design bench
* ----------------------------------------------------------------------------
* copy_op.sp  Headroom and ratio errors of the stage-1 divider
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VTEST   test_en  0  dc {vdd}
VSEL1   sel1     0  dc {vdd}
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0
RSOURCE rfin     0  50
RLOAD   rfout    0  50

* ---------------------------------------------------------------- tester on ATEST
VHOLD   atest    0  dc 1.55

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1

* Device currents need the schematic (signoff sim --schematic): the
* extraction renumbers the devices.
foreach hold 155 170
  alter VHOLD dc = $hold{e-2}
  op
  let headroom  = v(vdd) - v(xdut.d1)
  let vsd_in    = v(vdd) - v(xdut.icopy1)
  let vsd_out   = v(vdd) - v(xdut.xtest.casp1)
  let copy_ua   = @m.xdut.xcore.xs1.xm1c.msky130_fd_pr__nfet_01v8[id] * 1e6
  let input_ua  = @m.xdut.xtest.xp1.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let output_ua = @m.xdut.xtest.xp1o.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
  let nin_ua    = @m.xdut.xtest.xn1i.msky130_fd_pr__nfet_01v8[id] * 1e6
  let nout_ua   = @m.xdut.xtest.xn1o.msky130_fd_pr__nfet_01v8[id] * 1e6
  let pin_ua    = -i(VHOLD) * 1e6
  let pmos_pct  = 100 * (4 * output_ua / input_ua - 1)
  let nmos_pct  = 100 * (nout_ua / nin_ua - 1)
  let sink_pct  = 100 * (pin_ua / nout_ua - 1)
  echo "vdd_minus_d1_$hold = $&headroom"
  echo "pmos_vsd_in_$hold = $&vsd_in"
  echo "pmos_vsd_out_$hold = $&vsd_out"
  echo "gate1_$hold = $&v(xdut.xtest.gate1)"
  echo "biasp1_$hold = $&v(xdut.xtest.biasp1)"
  echo "biasn1_$hold = $&v(xdut.xtest.biasn1)"
  echo "mir1_$hold = $&v(xdut.xtest.mir1)"
  echo "nout1_$hold = $&v(xdut.xtest.nout1)"
  echo "pass1_$hold = $&v(xdut.xtest.pass1)"
  echo "copy_ua_$hold = $&copy_ua"
  echo "input_ua_$hold = $&input_ua"
  echo "output_ua_$hold = $&output_ua"
  echo "pin_ua_$hold = $&pin_ua"
  echo "pmos_ratio_error_pct_$hold = $&pmos_pct"
  echo "nmos_ratio_error_pct_$hold = $&nmos_pct"
  echo "pin_error_pct_$hold = $&sink_pct"
end
.endc
.end
