* ----------------------------------------------------------------------------
* copy_loop.sp  Copy-loop gain by double injection
* ----------------------------------------------------------------------------
.include ip/lp_top.spice
.include ip/lp_routes.spice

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

* ---------------------------------------------------------------- IP, loops opened
* lp_top's own wiring, with each copy loop's sense input (vcopy1, vcopy3)
* taken off its copy drain through an injection probe.
XCORE   rfin rfout vdd 0 bias1 bias2 bias3 icopy1 icopy3 dref1 d1 d1 d3 lp_core
XBIAS   iref bias1 bias2 bias3 ibt en sleep awake vdd 0               lp_bias
XTEST   d3 icopy1 icopy3 dref1 vcopy1 vcopy3 ibt sdet srep si1 si3 en atest vdd 0 lp_test
XDECODE test_en sel1 sel0 pd en sdet srep si1 si3 sleep awake vdd 0   lp_decode
XROUTES bias1 bias2 bias3 ibt en sleep awake sdet srep si1 si3 icopy1 icopy3 dref1 atest 0 lp_routes

VPROBE1 icopy1 vcopy1 dc 0 ac 0
IPROBE1 0 vcopy1      dc 0 ac 0
VPROBE3 icopy3 vcopy3 dc 0 ac 0
IPROBE3 0 vcopy3      dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* copy 1 then copy 3, each at both ends of the hold range (1.55, 1.7 V)
op
let logic_high = v(vdd)
set logic_high = $&logic_high
foreach copy 1 3
  if $copy = 3
    alter VSEL0 dc = $logic_high
  end
  foreach hold 155 170
    alter VHOLD dc = $hold{e-2}

    alter @VPROBE$copy{}[acmag] = 1
    alter @IPROBE$copy{}[acmag] = 0
    ac dec 40 10 10e9
    let re_v_return = real(v(icopy$copy))
    let im_v_return = imag(v(icopy$copy))
    let re_v_forward = real(v(vcopy$copy))
    let im_v_forward = imag(v(vcopy$copy))
    wrdata copy_loop_v_$copy{}_$hold{}.txt re_v_return im_v_return re_v_forward im_v_forward

    alter @VPROBE$copy{}[acmag] = 0
    alter @IPROBE$copy{}[acmag] = 1
    ac dec 40 10 10e9
    let re_i_return = real(i(VPROBE$copy))
    let im_i_return = imag(i(VPROBE$copy))
    let re_i_forward = real(i(VPROBE$copy)) + 1
    let im_i_forward = imag(i(VPROBE$copy))
    wrdata copy_loop_i_$copy{}_$hold{}.txt re_i_return im_i_return re_i_forward im_i_forward
    alter @IPROBE$copy{}[acmag] = 0
  end
end
.endc
.end
