lp_bias wake-up chain design bench
* ----------------------------------------------------------------------------
* wake_chain.sp  Wake-up chain after PD falls
* ----------------------------------------------------------------------------
.include ip/lp_top.spice

* ---------------------------------------------------------------- supply and pins
VDD     vdd      0  dc {vdd}
IREF    0 iref      dc 50u
CIREF   iref     0  20p
VTEST   test_src 0  dc 0
RTEST   test_src test_en 1k
VSEL1   sel1     0  dc 0
VSEL0   sel0     0  dc 0
RATEST  atest    0  10meg
CATEST  atest    0  2p

* PD high, falling in 1 ns at 50 ns
* VAWAKE is set to -VDD for the awake operating point only.
VPD     pd_edge  0  pwl(0 {vdd} 50n {vdd} 51n 0)
VAWAKE  pd_src   pd_edge dc 0
RPD     pd_src   pd 1k

* ---------------------------------------------------------------- source and load
RSOURCE rfin     0  50
RLOAD   rfout    0  50

XDUT rfin rfout vdd 0 iref test_en sel1 sel0 pd atest lp_top

.control
set num_threads=1
save v(pd) v(iref) v(xdut.xmacro.xbias_gp) v(xdut.xmacro.xbias_gc) v(xdut.xmacro.bias1) v(xdut.xmacro.bias2) v(xdut.xmacro.bias3)
+ l.xdut.xl2.l1#branch l.xdut.xl3.l1#branch l.xdut.xl4.l1#branch

* ---------------------------------------------------------------- awake values
let logic_high = @vdd[dc]
let half = logic_high / 2
alter VAWAKE dc = -$&logic_high
op
let value = v(xdut.xmacro.xbias_gp)
set gp_awake = "$&value"
let value = v(xdut.xmacro.xbias_gc)
set gc_awake = "$&value"
let value = v(xdut.xmacro.bias1)
set bias1_awake = "$&value"
let value = v(xdut.xmacro.bias2)
set bias2_awake = "$&value"
let value = v(xdut.xmacro.bias3)
set bias3_awake = "$&value"
let value = i(l.xdut.xl2.l1)
set stage1_awake = "$&value"
let value = i(l.xdut.xl3.l1)
set stage2_awake = "$&value"
let value = i(l.xdut.xl4.l1)
set stage3_awake = "$&value"
let value = v(iref)
set iref_awake = "$&value"

* ---------------------------------------------------------------- wake-up
* The transient starts from the sleeping operating point. A 1 ns step limit
* sets the resolution of the settle times, since nothing else holds the step
* down once the chain is quiet.
alter VAWAKE dc = 0
tran 0.5n 2.05u 0 1n

let failed = 0
let t_pd = -1
meas tran t_pd when v(pd)=$&half fall=1
if t_pd < 0
  let failed = failed + 1
end
let t_end = vecmax(time)

* gates of the PMOS sources, 90 % of the fall and within 10 mV
let gc_sleep_v = v(xdut.xmacro.xbias_gc)[0]
let gp_sleep_v = v(xdut.xmacro.xbias_gp)[0]
let late = time * (v(xdut.xmacro.xbias_gc) gt $gc_awake + 0.1 * (gc_sleep_v - $gc_awake))
let gc_fall_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (v(xdut.xmacro.xbias_gp) gt $gp_awake + 0.1 * (gp_sleep_v - $gp_awake))
let gp_fall_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(v(xdut.xmacro.xbias_gc) - $gc_awake) gt 0.01)
let gc_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(v(xdut.xmacro.xbias_gp) - $gp_awake) gt 0.01)
let gp_ns = (vecmax(late) - t_pd) * 1e9

* filters, 90 % and within 12 mV
let late = time * (v(xdut.xmacro.bias1) lt 0.9 * $bias1_awake)
let bias1_slew_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(v(xdut.xmacro.bias1) - $bias1_awake) gt 0.012)
let bias1_settle_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (v(xdut.xmacro.bias2) lt 0.9 * $bias2_awake)
let bias2_slew_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(v(xdut.xmacro.bias2) - $bias2_awake) gt 0.012)
let bias2_settle_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (v(xdut.xmacro.bias3) lt 0.9 * $bias3_awake)
let bias3_slew_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(v(xdut.xmacro.bias3) - $bias3_awake) gt 0.012)
let bias3_settle_ns = (vecmax(late) - t_pd) * 1e9

* stage drain currents, within 5 %
let late = time * (abs(i(l.xdut.xl2.l1) - $stage1_awake) gt 0.05 * abs($stage1_awake))
let stage1_current_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(i(l.xdut.xl3.l1) - $stage2_awake) gt 0.05 * abs($stage2_awake))
let stage2_current_ns = (vecmax(late) - t_pd) * 1e9
let late = time * (abs(i(l.xdut.xl4.l1) - $stage3_awake) gt 0.05 * abs($stage3_awake))
let stage3_current_ns = (vecmax(late) - t_pd) * 1e9

* A node still outside its band at the last point has not settled, and its
* time would only be the length of the run.
let unsettled = 0
let limit_ns = (t_end - t_pd) * 1e9 - 10
if gc_ns > limit_ns
  let unsettled = unsettled + 1
end
if gp_ns > limit_ns
  let unsettled = unsettled + 1
end
if bias1_settle_ns > limit_ns
  let unsettled = unsettled + 1
end
if bias2_settle_ns > limit_ns
  let unsettled = unsettled + 1
end
if bias3_settle_ns > limit_ns
  let unsettled = unsettled + 1
end
if stage1_current_ns > limit_ns
  let unsettled = unsettled + 1
end
if stage2_current_ns > limit_ns
  let unsettled = unsettled + 1
end
if stage3_current_ns > limit_ns
  let unsettled = unsettled + 1
end

* sleeping state at the start, and the IREF pin across the edge
let bias_sleep_mv = 1e3 * abs(v(xdut.xmacro.bias1)[0])
if 1e3 * abs(v(xdut.xmacro.bias2)[0]) > bias_sleep_mv
  let bias_sleep_mv = 1e3 * abs(v(xdut.xmacro.bias2)[0])
end
if 1e3 * abs(v(xdut.xmacro.bias3)[0]) > bias_sleep_mv
  let bias_sleep_mv = 1e3 * abs(v(xdut.xmacro.bias3)[0])
end
let iref_sleep_v = v(iref)[0]
let iref_awake_v = $iref_awake
let iref_move_mv = 1e3 * vecmax(abs(v(iref) - iref_sleep_v))

* transient end against the awake operating point
let last = length(time) - 1
let bias1_end_mv = 1e3 * (v(xdut.xmacro.bias1)[last] - $bias1_awake)
let bias2_end_mv = 1e3 * (v(xdut.xmacro.bias2)[last] - $bias2_awake)
let bias3_end_mv = 1e3 * (v(xdut.xmacro.bias3)[last] - $bias3_awake)

let chain_ns = bias1_settle_ns
if bias2_settle_ns > chain_ns
  let chain_ns = bias2_settle_ns
end
if bias3_settle_ns > chain_ns
  let chain_ns = bias3_settle_ns
end

echo "gc_fall_ns = $&gc_fall_ns"
echo "gp_fall_ns = $&gp_fall_ns"
echo "gc_ns = $&gc_ns"
echo "gp_ns = $&gp_ns"
echo "bias1_slew_ns = $&bias1_slew_ns"
echo "bias2_slew_ns = $&bias2_slew_ns"
echo "bias3_slew_ns = $&bias3_slew_ns"
echo "bias1_settle_ns = $&bias1_settle_ns"
echo "bias2_settle_ns = $&bias2_settle_ns"
echo "bias3_settle_ns = $&bias3_settle_ns"
echo "stage1_current_ns = $&stage1_current_ns"
echo "stage2_current_ns = $&stage2_current_ns"
echo "stage3_current_ns = $&stage3_current_ns"
echo "chain_ns = $&chain_ns"
echo "gp_awake_v = $gp_awake"
echo "gc_awake_v = $gc_awake"
echo "gp_sleep_v = $&gp_sleep_v"
echo "gc_sleep_v = $&gc_sleep_v"
echo "bias_sleep_mv = $&bias_sleep_mv"
echo "iref_sleep_v = $&iref_sleep_v"
echo "iref_awake_v = $&iref_awake_v"
echo "iref_move_mv = $&iref_move_mv"
echo "bias1_end_mv = $&bias1_end_mv"
echo "bias2_end_mv = $&bias2_end_mv"
echo "bias3_end_mv = $&bias3_end_mv"
echo "failed_measures = $&failed"
echo "unsettled = $&unsettled"
rusage all
.endc
.end
