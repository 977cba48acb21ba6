* ----------------------------------------------------------------------------
* loop.sp  Stage-1 feedback loop gain by double injection
* ----------------------------------------------------------------------------
.include ip/lp_top.spice
.include ip/lp_routes.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  {vdd}
IREF    0 iref      dc 50u
VTEST   test_src 0  dc {vdd}
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
VPD     pd       0  dc 0
RATEST  atest    0  10meg
CATEST  atest    0  2p
RSOURCE rfin     0  50
RLOAD   rfout    0  50

* ---------------------------------------------------------------- IP, loop opened
* lp_top's own wiring, with the stage-1 feedback network's drain end (fb1)
* taken off D1 through the injection probe.
XCORE   rfin rfout vdd 0 bias1 bias2 bias3 icopy1 icopy3 dref1 d1 fb1 d3 lp_core
XBIAS   iref bias1 bias2 bias3 ibt en sleep awake vdd 0              lp_bias
XTEST   d3 icopy1 icopy3 dref1 icopy1 icopy3 ibt sdet srep si1 si3 en atest vdd 0 lp_test
XDECODE test_en sel1 sel0 pd en sdet srep si1 si3 sleep awake vdd 0 lp_decode
XROUTES bias1 bias2 bias3 ibt en sleep awake sdet srep si1 si3 icopy1 icopy3 dref1 atest 0 lp_routes

VPROBE  d1 fb1  dc 0 ac 1
IPROBE  0 fb1   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

let states = 2
let state = 0
while state < states
  if state = 1
    alter VTEST dc = 0
  end

  alter @VPROBE[acmag] = 1
  alter @IPROBE[acmag] = 0
  ac dec 40 10e6 100e9
  let re_v_return = real(v(d1))
  let im_v_return = imag(v(d1))
  let re_v_forward = real(v(fb1))
  let im_v_forward = imag(v(fb1))
  if state = 0
    wrdata loop_v_on.txt re_v_return im_v_return re_v_forward im_v_forward
  else
    wrdata loop_v_off.txt re_v_return im_v_return re_v_forward im_v_forward
  end

  alter @VPROBE[acmag] = 0
  alter @IPROBE[acmag] = 1
  ac dec 40 10e6 100e9
  let re_i_return = real(i(VPROBE))
  let im_i_return = imag(i(VPROBE))
  let re_i_forward = real(i(VPROBE)) + 1
  let im_i_forward = imag(i(VPROBE))
  if state = 0
    wrdata loop_i_on.txt re_i_return im_i_return re_i_forward im_i_forward
  else
    wrdata loop_i_off.txt re_i_return im_i_return re_i_forward im_i_forward
  end
  let state = state + 1
end
.endc
.end
