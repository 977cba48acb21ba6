design_stages  lp_stage1 to lp_stage3 cascade, S-parameters and operating point
* ----------------------------------------------------------------------------
* stages_sp.sp  Three RF stages in cascade, S-parameters
* ----------------------------------------------------------------------------
.include ip/lp_ind.spice

.param l1=2.5n l2=2.2n l3=5.0n l4=2.2n
.param iref1=207.5u iref2=168u iref3=598u

* ---------------------------------------------------------------- supply
VDD   vdd    0  {vdd}

* ---------------------------------------------------------------- bias stand-in
* Bench current into a 1/20 diode replica, filtered by 3.3 kohm and 30 pF.
I1    vdd    rep1  {iref1}
XQ1   rep1   rep1  0 0 sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 m=5 mult=5
+ ad=0.2088 as=0.2088 pd=1.788 ps=1.788
XRF1  rep1   bias1 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF1  bias1  0     sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

I2    vdd    rep2  {iref2}
XQ2   rep2   rep2  0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.18 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF2  rep2   bias2 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF2  bias2  0     sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

I3    vdd    rep3  {iref3}
XQ3   rep3   rep3  0 0 sky130_fd_pr__nfet_01v8 w=1.6 l=0.18 nf=1 m=5 mult=5
+ ad=0.2784 as=0.2784 pd=2.268 ps=2.268
XRF3  rep3   bias3 0 sky130_fd_pr__res_high_po w=1.41 l=13.1
XCF3  bias3  0     sky130_fd_pr__cap_mim_m3_1 w=122.3 l=122.3

* current copies held by the tester
VCP1  icopy1 0  0.9
VCP3  icopy3 0  0.9

* ---------------------------------------------------------------- RF chain
XL1   rfin   in1   lp_ind l={l1}
XS1   in1 d1 d1 ld1 bias1 icopy1 0       lp_stage1
XL2   ld1    vdd   lp_ind l={l2}
XS2   d1 d2 ld2 bias2 0                  lp_stage2
XL3   ld2    vdd   lp_ind l={l3}
XS3   d2 d3 ld3 rfout bias3 icopy3 0     lp_stage3
XL4   ld3    vdd   lp_ind l={l4}

* detector gate of the test block
CDET  d3     0     30f

* ---------------------------------------------------------------- ports
V1    rfin   0  dc 0 ac 1 sin(0 1m 4e9) portnum 1 z0 50
V2    rfout  0  dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
op
let d1_v = v(d1)
let d2_v = v(d2)
let d3_v = v(d3)
let bias1_v = v(bias1)
let bias2_v = v(bias2)
let bias3_v = v(bias3)
let id1_ma = -1e3*@l.xl2.l1[i]
let id2_ma = -1e3*@l.xl3.l1[i]
let id3_ma = -1e3*@l.xl4.l1[i]
let icopy1_ua = -1e6*i(vcp1)
let icopy3_ua = -1e6*i(vcp3)
let gm1_ms = 1e3*@m.xs1.xm1.msky130_fd_pr__nfet_01v8[gm]
let gm2_ms = 1e3*@m.xs2.xm2.msky130_fd_pr__nfet_01v8[gm]
let gm3_ms = 1e3*@m.xs3.xm3.msky130_fd_pr__nfet_01v8[gm]
let sat1_v = @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xs1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let sat2_v = @m.xs2.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xs2.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let sat3_v = @m.xs3.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xs3.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "d1_v = $&d1_v"
echo "d2_v = $&d2_v"
echo "d3_v = $&d3_v"
echo "bias1_v = $&bias1_v"
echo "bias2_v = $&bias2_v"
echo "bias3_v = $&bias3_v"
echo "id1_ma = $&id1_ma"
echo "id2_ma = $&id2_ma"
echo "id3_ma = $&id3_ma"
echo "icopy1_ua = $&icopy1_ua"
echo "icopy3_ua = $&icopy3_ua"
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "gm3_ms = $&gm3_ms"
echo "sat1_v = $&sat1_v"
echo "sat2_v = $&sat2_v"
echo "sat3_v = $&sat3_v"

* ---------------------------------------------------------------- band, 10 MHz grid
sp lin 171 3.1e9 4.8e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
let s22db = db(S_2_2)
let s21_avg_db = mean(s21db)
let s11_max_db = vecmax(s11db)
let s22_max_db = vecmax(s22db)
let flatness_db = vecmax(s21db) - vecmin(s21db)
echo "s21_avg_db = $&s21_avg_db"
echo "s11_max_db = $&s11_max_db"
echo "s22_max_db = $&s22_max_db"
echo "flatness_db = $&flatness_db"

* group delay from the unwrapped phase of S21
let phase = cph(S_2_1)
let freq = real(frequency)
let gd = -(phase[1,170] - phase[0,169])/(2*pi*(freq[1,170] - freq[0,169]))
let gd_var_ps = 0.5e12*(vecmax(gd) - vecmin(gd))
let gd_mean_ps = 1e12*mean(gd)
echo "gd_var_ps = $&gd_var_ps"
echo "gd_mean_ps = $&gd_mean_ps"

* input impedance at the band edges and centre
let re_zin = real(50*(1 + S_1_1)/(1 - S_1_1))
let im_zin = imag(50*(1 + S_1_1)/(1 - S_1_1))
let re_zin_3g1 = re_zin[0]
let re_zin_4g0 = re_zin[90]
let re_zin_4g8 = re_zin[170]
echo "re_zin_3g1 = $&re_zin_3g1"
echo "re_zin_4g0 = $&re_zin_4g0"
echo "re_zin_4g8 = $&re_zin_4g8"
let im_zin_4g0 = im_zin[90]
echo "im_zin_4g0 = $&im_zin_4g0"
let s21_3g1_db = s21db[0]
let s21_4g0_db = s21db[90]
let s21_4g8_db = s21db[170]
echo "s21_3g1_db = $&s21_3g1_db"
echo "s21_4g0_db = $&s21_4g0_db"
echo "s21_4g8_db = $&s21_4g8_db"
let Rbase = 50
wrs2p stages_band.s2p

* ---------------------------------------------------------------- stability, 3 MHz to 30 GHz
* Both ports are DC blocked, so mu falls towards 1/|S22|, just above 1, at the
* lowest frequencies. The minimum above 1 GHz is printed beside it.
sp dec 50 3e6 30e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let s11c = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - delta*s11c) + mag(S_1_2*S_2_1))
let mu_min = vecmin(mu)
let s21_wide_db = db(S_2_1)
let s21_peak_db = vecmax(s21_wide_db)
let wide_freq = real(frequency)
let mu_min_rf = 1e3
let k = 0
while k < length(mu)
  if mu[k] <= mu_min
    let mu_min_ghz = wide_freq[k]/1e9
  end
  if wide_freq[k] >= 1e9
    if mu[k] < mu_min_rf
      let mu_min_rf = mu[k]
    end
  end
  if s21_wide_db[k] >= s21_peak_db
    let s21_peak_ghz = wide_freq[k]/1e9
  end
  let k = k + 1
end
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"
echo "mu_min_above_1g = $&mu_min_rf"
echo "s21_peak_db = $&s21_peak_db"
echo "s21_peak_ghz = $&s21_peak_ghz"

* ---------------------------------------------------------------- compression at 4 GHz
* Input stepped in 1 dB steps, fundamental by a DFT over the last 8 carrier
* cycles. Loop state sits in the const plot because every tran opens a new plot.
setplot const
let pin_dbm = -30
let gain_ss_db = 0
let op1db_dbm = 0
let ip1db_dbm = 0
let gain_last_db = 0
let pout_last_dbm = 0
let found = 0
let n = 0
while const.n < 26
  let amp = sqrt(8*50*1e-3*10^(const.pin_dbm/10))
  alter @v1[sin] = [ 0 $&amp 4e9 ]
  tran 1p 5n 0 1p
  linearize v(rfout)
  let vout = v(rfout)[3000,4999]
  let tw = time[3000,4999]
  let re_out = 2*mean(vout*cos(2*pi*4e9*tw))
  let im_out = 2*mean(vout*sin(2*pi*4e9*tw))
  let pout_dbm = 10*log10((re_out^2 + im_out^2)/(2*50)/1e-3)
  let gain_db = pout_dbm - const.pin_dbm
  if const.n = 0
    let const.gain_ss_db = gain_db
  end
  if const.found = 0
    if gain_db < const.gain_ss_db - 1
      let frac = (const.gain_last_db - const.gain_ss_db + 1)/(const.gain_last_db - gain_db)
      let const.op1db_dbm = const.pout_last_dbm + frac*(pout_dbm - const.pout_last_dbm)
      let const.ip1db_dbm = const.pin_dbm - 1 + frac
      let const.found = 1
    end
  end
  let const.gain_last_db = gain_db
  let const.pout_last_dbm = pout_dbm
  let const.pin_dbm = const.pin_dbm + 1
  let const.n = const.n + 1
end
echo "gain_4g0_tran_db = $&const.gain_ss_db"
echo "op1db_dbm = $&const.op1db_dbm"
echo "ip1db_dbm = $&const.ip1db_dbm"
echo "p1db_found = $&const.found"
.endc

.end
