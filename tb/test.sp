* ----------------------------------------------------------------------------
* test.sp  SENSE amplitude read at ATEST on the test block alone
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply
VDD     vdd      0  {vdd}

* ---------------------------------------------------------------- tail reference
* The bias block's test leg is a cascoded PMOS source whose output resistance
* is far above the 1/gm of XMB, so 10 uA from an ideal source here reads as
* that leg would. lp_bias is signed off in its own configuration, and this
* keeps its spread out of a row that judges the test block alone.
IBT     vdd      ibt  dc 10u

* ---------------------------------------------------------------- stage-3 drain
* R4 in parallel with the 50 ohm load, 27 ohm, at the DC of the case
VSENSE  sense_src 0   dc 1.0 sin(1.0 0.1 4e9)
RSENSE  sense_src sense 27

* ---------------------------------------------------------------- decoder outputs
* Kit cells drive EN and the one-hot selects through 1 kohm with 1 ns edges.
* The detector is read until 60 ns, then the replica. ATEST falls through a
* 10 uA tail, so the replica is read 100 ns after the change.
VEN     en_src   0  dc {vdd}
REN     en_src   en 1k
VSDET   sdet_src 0  dc {vdd} pwl(0 {vdd} 60n {vdd} 61n 0)
RSDET   sdet_src sdet 1k
VSREP   srep_src 0  dc 0 pwl(0 0 60n 0 61n {vdd})
RSREP   srep_src srep 1k
VSI1    si1_src  0  dc 0
RSI1    si1_src  si1 1k
VSI3    si3_src  0  dc 0
RSI3    si3_src  si3 1k

* ---------------------------------------------------------------- copy devices
* Kit mirrors stand in for the stage copies, so ICOPY1 and ICOPY3 see a
* 180 uA (four fingers of M1) and a 120 uA sink with their gates off.
I1REF   vdd      g1  dc 180u
I3REF   vdd      g3  dc 120u
XC1D    g1     g1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC1     icopy1 g1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC3D    g3     g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC3     icopy3 g3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---------------------------------------------------------------- stage-1 drain reference
* lp_stage1 feeds DREF1 from D1 through its 20 kohm res_high_po, and the
* floorplan puts 20 fF of route on it. The copy loops stay off here.
VD1     d1       0  dc 1.3
XRD1    d1     dref1 0 sky130_fd_pr__res_high_po w=0.35 l=19
CRD1    dref1    0  20f

* ---------------------------------------------------------------- tester
RATEST  atest    0  10meg
CATEST  atest    0  2p

* Each loop senses its copy drain on a wire of its own, joined as in lp_top.
XDUT sense icopy1 icopy3 dref1 icopy1 icopy3 ibt sdet srep si1 si3 en atest vdd 0 lp_test

.control
set num_threads=1

echo "carrier = 4e9" > test.cfg
let case = 0
foreach level 0.8 1.0 1.2
  foreach swing 0.1 0.2 0.3

    * operating point with the carrier off, checked by the post script
    alter @VSENSE[sin] = [ $level 0 4e9 ]
    alter VSENSE dc = $level
    op
    let op_detector = v(xdut.det)
    let op_replica = v(xdut.rep)
    echo "dc_$&case = $level" >> test.cfg
    echo "amplitude_$&case = $swing" >> test.cfg
    echo "op_detector_$&case = $&op_detector" >> test.cfg
    echo "op_replica_$&case = $&op_replica" >> test.cfg

    * A failed measure keeps its preset, which the post script refuses.
    alter @VSENSE[sin] = [ $level $swing 4e9 ]
    tran 5p 180n
    let detector = 99
    let replica = 99
    meas tran detector avg v(atest) from=40n to=60n
    meas tran replica avg v(atest) from=160n to=180n
    echo "detector_$&case = $&detector" >> test.cfg
    echo "replica_$&case = $&replica" >> test.cfg
    destroy all
    let case = case + 1
  end
end
echo "cases = $&case" >> test.cfg
.endc
.end
