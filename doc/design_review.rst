.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings of the plan and their cover
.. ----------------------------------------------------------------------------

==============================
ladder-pulse design review
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases by hand. The
table below gives each finding, its severity, the fix taken into the plan,
the test or run that covers it, and the first-cut result. Every result is
from a schematic simulation at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - First-cut result
   * - DR1
     - M1 at 60 um and 4.5 mA gives gm1 near 20 mS, so Re(Zin) at the gate
       stays near 110 ohm and a series L and C cannot match it (S11 about
       -6 dB).
     - serious
     - M1 widened to 120 um at the same current; L1 with the gate capacitance
       and a 133 fF shunt MIM form an L-section; C1 only blocks DC.
     - Row s11_max at every corner; the sp bench prints Re(Zin) at 3.1, 4.0
       and 4.8 GHz and gm1.
     - S11 -12.5 dB or better; Re(Zin) 58.5, 51.8 and 46.5 ohm and gm1
       32.9 mS at tt; gm1 27.9 mS at ss_hot.
   * - DR2
     - BIASx is not an AC ground at 20 MHz with a 5 pF filter, so gate
       ripple reaches 0.075 to 0.12 of the drain ripple and the sidebands
       sit near -30 dBc.
     - serious
     - Cf 30 pF with Rf 3.3 kohm; Rb Cc of 300 ps in every gate path, Cfb
       included; L of 0.18 um or longer.
     - design_supply (.ac from VDD, gate and BIASx ratios at 20 MHz); ripple
       bench with each gate's 20 MHz amplitude; row supply_sidebands.
     - Gate/VDD 0.030 to 0.038 at tt, 0.035 to 0.045 at ss_cold (gate 3 over
       the 0.04 budget, design note 1.4); sidebands -40.0, -40.6, -39.8 and
       -38.0 dBc at tt, ss_hot, ss_cold and ff_cold.
   * - DR3
     - With currents fixed by mirrors the least gain is at slow transistors
       with low resistors, about 6.2 dB, and the most near 20 dB.
     - serious
     - Corners re-assigned (ss_hot with res and cap low, ss_cold and ff_cold
       high); gain budget of 9.5 dB at ss_hot.
     - Rows s21_avg_test_on and s21_avg_test_off at every corner.
     - 14.63, 9.93, 17.00 and 18.68 dB at tt, ss_hot, ss_cold and ff_cold;
       the 16 dB ceiling at ff_cold is missed (design note 1.1).
   * - DR4
     - With \|S12\| near -55 dB, mu reads about 1/\|S22\| and cannot show a
       stage-1 loop with no phase margin.
     - serious
     - Row stage1_loop_phase_margin by double injection with the real
       source and load, TEST_EN high and low; the main bench prints the
       output power with no input.
     - loop bench at every corner; quiet_out_dbm in the main bench, which
       refuses a pulse gain above -60 dBm; a copy with L2 tripled.
     - The loop gain peaks at -5.0 dB at tt and -4.6 dB at ff_cold, so it
       has no unity crossing (printed as 180 degrees) and 34 dB or more of
       gain margin. With L2 tripled the peak rises to -2.4 dB at tt and
       -2.5 dB at ff_cold, so that copy does not fail the loop bench either.
       Quiet output -100 dBm or less.
   * - DR5
     - A plain PMOS cascode needs about 1.2 V, so the replica sources leave
       saturation at ss_cold at the 1.66 V ripple trough.
     - serious
     - Wide-swing PMOS cascodes, every PMOS at 0.15 V Vdsat or less.
     - design_bias at ss_cold with VDD at 1.66 V (VSD - Vdsat of every
       PMOS); VDD sweep 1.6 to 1.95 V.
     - Least PMOS margin 73 mV, largest Vdsat 0.144 V; RF currents flat
       within 0.14 %; replica VGS 1.10 V for M2, over the 1.0 V guide
       (design note 2.6).
   * - DR6
     - A Touchstone file cut at a row boundary is still valid, so the band
       and mu figures could be computed on a short grid.
     - moderate
     - The extraction holds the grid read back to the sweep the deck
       declares and needs the band edges on it.
     - tests/test_touchstone.py with cases cut at 12 GHz, at 4.5 GHz and in
       mid-row.
     - All three cases raise.
   * - DR7
     - Bias settling at a carrier-limited step gives 144,000 points for main
       and 77,000 for ripple.
     - moderate
     - No global maximum step; carrier off while the bias settles; ripple
       and detector start from an operating point.
     - ``rusage all`` on main and ripple at tt.
     - First cut: main 55,740 points in 27.1 s, ripple 55,008 points in
       33.7 s. Extracted stages: 75.4 s and 89.3 s (1.35 and 1.62 ms a
       point, design note 4.3); the whole CI run took 5 min 4 s on 8 cores.
   * - DR8
     - At ss_cold the follower source sits near 0.2 V and leaves no room for
       a series enable switch.
     - moderate
     - Single tail device switched at its gate by EN.
     - design_test at ss_cold with SENSE at 0.85 V.
     - Tail VDS - Vdsat 135 mV, tail current 9.23 uA.
   * - DR9
     - Replicas at VDS = VGS under-count each stage's current, and the
       stage-3 copy was counted in VDD power.
     - moderate
     - Table currents are real drain currents; replica references are set to
       land on them; the power bench prints each block's share.
     - Row supply_power at tt with its shares.
     - 37.83 mW at tt: stages 35.92 mW, test block 0.06 mW, bias and
       decoder 1.85 mW.

2. Cases from the second review
===============================

A second reading of the plan and the specification raised three cases. Each
held for the plan and is now covered as below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - C1
     - No figure checks the current copies at ATEST, so swapped or dead
       copies pass every row.
     - serious
     - The copy bench holds ATEST at both ends of the tester's range for
       SEL 10 and 11 and compares each copy with 1/100 of its stage's drain
       current (first cut: 0.6 and 1.2 V in the main bench, row at 25 %;
       now DR16).
     - Row copy_currents. The planted fault decoder_copies_swapped_copy
       gives about +167 % and -63 %.
   * - C2
     - A detector error with only an upper limit passes a reading far too
       low.
     - serious
     - gain_error_db is the absolute value of reading minus S21, for each
       run and sample.
     - tests/test_detector.py checks errors of both signs; worst 1.75 dB at
       ss_hot over 8 mismatch samples.
   * - C3
     - An oscillation adds energy to the pulse gain, and quiet_out_dbm was
       printed but not held.
     - serious
     - The main bench prints no pulse gain when the quiet output is above
       -60 dBm, and takes the quiet energy off the pulse energy.
     - tests/test_pulse.py (a -10 dBm tone fails, a -70 dBm one is taken
       off); quiet output -100 dBm or less at every corner.

3. Findings of the first-cut review
===================================

The first cut and the plan for the drawn core, the model and the flow were
reviewed by one reviewer who had no part in them. The table gives each
finding with its result on the drawn stages. Results are from the sign-off
run of 2026-12-22 on the extracted stages (design notes, section 8), and
those of DR12 and DR13 from the run of 2026-12-23.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR10
     - Layout loads take the least gain from 9.93 dB to about 8.3 dB at
       ss_hot.
     - serious
     - The three cells were drawn and extracted first. L2, L3 and L4 were
       raised to 2.2, 5.0 and 2.2 nH with the extracted capacitance; the
       currents were kept, since they buy little gain (design note 6.1).
     - Rows s21_avg_test_on, s21_avg_test_off and core_s21_avg at every
       corner; design note 6.1.
     - Extracted with the first-cut inductors 8.32 dB at ss_hot. Now 10.89
       dB (10.75 dB for the schematic with the extracted node loads),
       15.01 dB at tt; power 37.7 mW at tt.
   * - DR11
     - The MIM plates were reversed against LVS, which takes the top plate
       first, and the bottom plates sat on the gate side.
     - serious
     - Every MIM names its top plate first, with the bottom plate on the
       driving or lower-impedance node (design note 7.3).
     - lvs of the three cells in signoff/ladder_pulse_core.toml.
     - LVS passes; a copy with one C1 unit's plates swapped fails it.
   * - DR12
     - The stock flow has no slow or fast Liberty for sky130hd, a 10 um
       core breaks the power grid, and no derate is applied.
     - serious
     - The flow script sets SLOW_LIB_FILES and FAST_LIB_FILES, a fixed die
       of 60 by 60 um or more and the derate in its SDC.
     - Rows flow_violations, flow_slack_slow and flow_slack_fast.
     - flow/run.sh with an 80 by 80 um die (core 63.5 by 62.6 um), both
       corners and the derate in the SDC: no routing or DRC violation,
       worst slack 1.405 ns at the slow corner and 0.820 ns at the fast
       one, both hold (sign-off run of 2026-12-23, design notes section
       10).
   * - DR13
     - The model's fault cannot fail model_agreement, because the model and
       the transistors read the same slipped cells.
     - moderate
     - The model bench also prints its own band average, held by a project
       row; the fault goes in the bias block.
     - Model fault and the model's own row.
     - Row model_s21_avg (8 dB) holds 10.92 dB or more on the extracted
       stages, with model_agreement 0.062 dB or less. The fault
       bias_stage2_filter_on_ns1, made in the schematic and the drawing of
       lp_bias, takes the model's average to -14.42 dB or less at every
       corner and is caught by model_s21_avg (design notes section 14.6).
   * - DR14
     - FB was not in the stage-1 port list, so a drawn R1 tied to D inside
       the cell would fail LVS or lose the loop bench.
     - moderate
     - FB stays a port of lp_stage1 and lp_top ties it to D.
     - lvs of lp_stage1; row stage1_loop_phase_margin.
     - LVS passes with 7 ports. The loop gain peaks at -6.3 dB at tt and
       has no unity crossing (printed as 180 degrees) at every corner.
   * - DR15
     - RFIN and RFOUT have no DC path in the IP, so both pads float, and mu
       at 10 MHz is 1.0001.
     - moderate
     - A 3 kohm res_high_po bleed to VSS at the stage-1 input and the
       stage-3 output.
     - Row stability_mu with mu at 10 MHz before and after; rows s11_max
       and s21.
     - mu 1.0308 or more at every corner (was 1.0001); the bleeds cost
       about 0.14 dB of S21 (design note 7.1).
   * - DR16
     - The copies read 11 to 21 % low at 0.6 V and up to 10 % high at
       1.2 V, because the copy's drain follows the tester.
     - moderate
     - An LVT cascode with its gate on LD pins each copy's drain near its
       stage's drain; the tester holds ATEST at 1.4 to 1.7 V; the stage
       devices are written as single fingers, which removed a model
       corner artefact (design notes 6.2 and 7.2).
     - Row copy_currents (5 %) at both ends of the range at every corner;
       row copy_currents_mismatch (20 %) over 8 samples at tt.
     - Worst systematic error 3.70 % (ss_hot); mismatch sigma about 7 %,
       worst sample 16.0 %; 6.2 % at one crossing (design note 8.2).

4. Findings of the power-down review
====================================

The landed design and the plan of the power-down mode were reviewed by one
reviewer who had no part in them, by reading and hand numbers, with two
cases simulated on scratch copies. The table gives each finding with its
result. Results are from ``signoff sim`` runs of the named bench at each
corner and from the sign-off run of 2026-12-23, with the stages extracted
(design notes, sections 11 and 12).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR17
     - With 30 pF filters the wake-up chain at ss_cold (GC, GP, then each
       BIASx within 12 mV) takes 1.0 to 1.1 us against 1000 ns.
     - serious
     - The chain was closed on paper at ss_cold with 20 % to spare before
       it was built: Cf cut to 10.5 pF and the cascode-gate leg raised
       from 10 to 40 uA (design notes 11.1 and 11.3).
     - Design run design_wake at every corner; row wake_up_time at every
       corner.
     - 461 ns on paper at ss_cold; design_wake 452 ns for the last BIASx
       and 488 ns for the stage currents at ss_cold (952 ns with 30 pF).
       wake_up_time 311, 271, 367 and 331 ns at tt, ss_hot, ss_cold and
       ff_cold.
   * - DR18
     - A clamped NG moves the IREF pin from about 0.95 V to 0.3 V, and the
       bench's IREF alone recharges the pad and cable at wake-up.
     - serious
     - The reference leg keeps conducting IREF asleep; the MN1 and MN2
       legs are cut by series switches between cascode and mirror
       device, with a matching always-on switch in the reference leg.
     - Row wake_up_time with 20 pF on IREF; the wake bench prints the IREF
       pin asleep and awake.
     - The IREF pin reads the same asleep and awake within 10 uV at every
       corner (0.967 V at tt), with a 7.5 mV dip at most while the legs
       close.
   * - DR19
     - The ATEST selects followed TEST_EN alone, so asleep with TEST_EN
       high a detector follower with its gate at VDD could drive ATEST.
     - serious
     - EN and every select are gated by TEST_EN and not PD in lp_decode.
     - logic_bench over all 16 states of TEST_EN, SEL and PD; row
       power_down_current over every TEST_EN and SEL state with ATEST
       open and held at 1.4 and 1.7 V.
     - logic_bench 0 failures and 0 unknown outputs; power_down_current
       5.9 nA or less at every corner and 7.1 nA at the crossing
       ff_hot_low. The planted fault decoder_select_ignores_pd fails
       logic_bench.
   * - DR20
     - A fault that leaves out the GP or the GC clamp alone moves the
       sleeping current by a few nA, because the other device of each PMOS
       stack still holds it off, so it would not be caught.
     - serious
     - The power-down fault puts the gate of the cascode-gate leg switch
       on VDD instead of AWAKE, so asleep MN2 draws about 44 uA from VDD
       through the GC clamp.
     - Fault bias_gc_leg_switch_on_vdd against row power_down_current.
     - Caught at every corner with lp_bias extracted: 44.0 to 45.0 uA
       against 1 uA (design notes section 14.6).
   * - DR21
     - The 30 pF filters set both the wake-up time and most of lp_bias's
       MIM area, more than the ripple row needs.
     - moderate
     - Cf of 10.5 pF, with the trade of sidebands against Cf recorded at
       ss_cold and ff_cold (design notes 11.3) and DR2's ripple figures
       taken again (design notes 11.4).
     - Ripple bench at every corner; design run of sidebands against Cf;
       design_supply.
     - Worst sideband -37.95 dBc (ff_cold) against -38.25 dBc with 30 pF;
       the filters' MIM falls from 90 to 31.5 pF. Gate ripple at 20 MHz is
       1.8 to 3.3 mV, and the per-path budget of 0.04 gate/VDD is missed by
       gates 2 and 3 at ss_cold and ff_cold (0.066 for gate 3), as gate 3
       already missed it with 30 pF; the row holds with 8 dB to spare.
   * - DR22
     - The current copies miss the project's 5 % row outside the locked
       corners: 6.23 % at the crossing ss_cold_low.
     - moderate
     - A cascode cannot track the load's drop (DR25). Each copy's drain
       is now held at its stage's drain by a copy loop in lp_test
       (design notes section 15).
     - The copy bench at the locked corners and at every crossing of
       tb/design/crossings.toml, each within 5 %.
     - 0.43 % or less at the four locked corners and the six crossings;
       copy_crossings has left the pending list (see DR25).

5. Findings of the review of the drawn bias and test blocks
===========================================================

The landed power-down mode and the plan of the drawn bias and test blocks
were reviewed by one reviewer who had no part in them, by reading and hand
numbers, with one fault rerun on a scratch copy. The table gives each
finding with its result. Results are from ``signoff sim`` runs of the named
bench at each corner, with the five analog blocks extracted unless the
result says otherwise (design notes, sections 13 to 15).

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR23
     - The stage-2 source fault was caught by 0.11 dB at one corner only,
       because a tenfold source cut moves M2 by about 3.5 times through
       DIBL against its replica.
     - serious
     - Every circuit fault removes or misroutes a bias: the GP clamp on
       SLEEP, Rf2 tapped from NS1, the GC leg switch on VDD.
     - The fault entries bias_gp_clamp_on_sleep (s21_avg_test_on),
       bias_stage2_filter_on_ns1 (model_s21_avg) and
       bias_gc_leg_switch_on_vdd (power_down_current).
     - Each caught at every corner (design notes section 14.6): S21
       -58 to -60 dB against 8 dB, the model's average -14 to -20 dB
       against 8 dB, and 44 to 45 uA asleep against 1 uA.
   * - DR24
     - Once lp_bias is drawn, a patch to its schematic alone no longer
       reaches the simulator, which reads its extraction.
     - serious
     - Each circuit fault is one slip in both ip/lp_bias.spice and
       layout/lp_bias.tcl, built by ``make build/merged/lp_bias.spice``,
       so that LVS matches and the extraction carries it. The layout
       faults build the GDS alone, because a build that fails is no
       catch.
     - The fault entries of signoff/ladder_pulse.toml, and the layout
       faults of signoff/lp_bias.toml and signoff/lp_test.toml.
     - The three circuit faults as DR23; layout_bias_gp_via_missing and
       layout_test_rep_hold_via3_missing each fail lvs.
   * - DR25
     - A cascode cannot close DR22: at ss, 1.89 V, -20 C with low
       resistors its gate would have to sit near 2.14 V, above VDD.
     - serious
     - The cascodes are removed, and a loop in lp_test (an OTA on the IBT
       mirror, switched by SI1 or SI3, driving an lvt PMOS pass device
       between the copy's transmission gate and its drain) holds each
       copy's drain at an RC-filtered copy of its stage's drain. The
       tester's hold range is raised to 1.55 to 1.7 V. The loop's
       stability is held by a project row, copy_loop_phase_margin.
     - The copy bench at the locked corners and at every crossing,
       including the two cold, low-resistor crossings at 1.71 V; the
       copy_loop bench at every corner.
     - Copy error 0.43 % or less everywhere (ff_hot_low worst), phase
       margin 75.9 to 77.8 degrees. With the systematic error gone, the
       stage-1 copy's own spread (about 11 % sigma) takes the worst of
       its 8 mismatch samples over the project's 20 % (25.62 % in the
       sign-off run). Three attempts at a better-matched copy each broke
       the 5 % row at the corners (design notes section 15.8), so
       copy_currents_mismatch stands on the pending list.
   * - DR26
     - Extraction sees only the wiring inside a cell, so once lp_bias and
       lp_test drop their estimates every route between blocks would be
       simulated as ideal.
     - moderate
     - A floorplan gives each block's place and size and each route's
       length and layer; the routes' loads sit in lp_routes, placed by
       lp_top, with lp_test beside stage 3.
     - Every row of signoff/ladder_pulse.toml with the five blocks
       extracted and the floorplan's loads; the floorplan table in the
       design notes section 15.1.
     - Average S21 falls by 0.12 to 0.19 dB with the loads (10.70 dB at
       ss_hot on the schematic blocks); every row holds.
   * - DR27
     - A supply-change row for lp_bias and a detector row for lp_test
       could not be moved by their drawings, or repeated the IP's row.
     - serious
     - Rows bias_wake_time and test_reading_error, each on its block
       alone with its neighbours' devices as loads.
     - signoff/lp_bias.toml and signoff/lp_test.toml at every corner.
     - bias_wake_time 447 ns at ss_cold against 1000 ns;
       test_reading_error 1.14 dB at ss_hot against 3 dB. The supply
       change of the stage currents is 0.017 to 0.032 % from 1.71 to
       1.89 V.
   * - DR28
     - Asleep, the reference leg keeps drawing the host's 50 uA from IREF,
       and nothing says so or what a gated reference does to the wake-up.
     - moderate
     - The datasheet gives the IREF current asleep beside the VDD
       current, and a design run wakes the IP with IREF switched on
       together with PD's fall, 20 pF on the pin.
     - Design run design_wake_iref at every corner (design notes
       section 16).
     - With the reference switched on at PD's fall the wake-up is 686 to
       834 ns (ss_cold worst), against 290 to 390 ns with it flowing,
       still under 1000 ns. The datasheet, section 6.1, gives the 50 uA
       that IREF takes asleep.

6. Findings of the review of the assembled macro
================================================

The five drawn blocks and the plan of the assembled macro, the averaged
stage-1 copy and the integration views were reviewed by one reviewer who
had no part in them, by reading, hand numbers and two single-device DC
sweeps. The table gives each finding with its result. Results are from the
sign-off run of design notes section 22 unless the result names another
run.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 22 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - DR29
     - The benches through lp_top simulate the macro's flat extraction,
       drawn from the unpatched cells and decoder, so faults whose builds
       remake only lp_bias's netlist or the decoder's would go uncaught.
     - serious
     - The macro's GDS depends in the Makefile on the five cells' GDS and
       the routed decoder's GDS. Each lp_bias fault's build remakes
       lp_bias's and the macro's folded extractions, and the decoder's copy
       fault reruns the flow first.
     - The six fault entries of signoff/ladder_pulse.toml with the macro
       extracted.
     - Every fault is caught at every corner: bias_gp_clamp_on_sleep
       takes s21_avg_test_on to -59.4 dB (ss_hot), bias_stage2_filter_on_ns1
       model_s21_avg to -20.2 dB (ss_hot), bias_gc_leg_switch_on_vdd
       power_down_current to 45.0 uA (ff_cold), and the decoder's copy swap
       copy_currents to 169 % (ss_hot). The decoder's two logic faults give
       2 and 4 failures. Two fault builds first failed to match the macro,
       and the fixes are in design notes section 22.2.
   * - DR30
     - The macro's LVS compares the flow's routed decoder (remapped cells,
       port buffers, taps) with the synthesis netlist, and fails.
     - serious
     - rtl/write_spice.py writes lp_decode from the flow's final netlist,
       the build runs the flow once before the macro, and that netlist
       serves every bench, the logic rows and the macro. The flow's port
       buffer clkdlybuf4s15 is on its dont-use list, because the kit's
       Magic rules flag it, and the decoder's pins are fixed by IO
       constraints so that a new netlist keeps them where the macro's
       routes end.
     - lvs of lp_macro; the logic bench on the RTL and on the routed
       netlist; the flow rows on the build's one flow run.
     - LVS matches. The logic bench reads 0 failures and 0 unknown
       outputs on both. The routed block has no violation, with 1.755 and
       0.934 ns of slack at the slow and fast corners (design notes
       sections 10.7 to 10.11).
   * - DR31
     - Splitting the pass device into units, one on ATEST, makes the
       division hang on a second loop's offset (about 0.9 % a mV) and
       leaves it no headroom near VDD.
     - serious
     - Four M1 fingers summed at the copy drain, the pass device turned
       into a PMOS mirror input from VDD, a 1/4 cascoded PMOS output and a
       cascoded long-channel NMOS mirror that sinks the 1:100 current from
       ATEST.
     - copy_currents at every corner and crossing, copy_currents_mismatch
       at tt, copy_loop_phase_margin; the paper numbers in design notes
       section 18.
     - copy_currents at most 1.05 % at the corners (ss_cold) and 1.55 % at
       the crossings, copy_loop_phase_margin at least 76.1 deg (75.1 deg at
       the crossings). copy_currents_mismatch reads 5.37 % worst of 8 on
       the macro's extraction (15.61 % on the blocks' own), and 40 samples
       give the stage-1 copy a sigma of 6.1 %. VDD minus D1 is 0.508 V at
       ss_cold_low_1v71, 2 mV under the plan's 0.51 V.
   * - DR32
     - The macro adds a flow run, its drawing, extraction and match, a
       fifth configuration and fault builds, about 4 to 7 minutes, to a CI
       of 17 min 45 s against 20 minutes.
     - serious
     - A budget from measured parts (design notes section 21); the flow
       runs once; the block configurations run beside the whole IP.
     - .ci/run on a clean clone.
     - Not met. .ci/run on a clean clone took 30 min 33 s on 8 cores
       (149 CPU minutes) and exited 0 with every configuration SIGNOFF
       PASS. The wake, sleep and test benches take two to five times
       their former CPU (design notes section 21).
   * - DR33
     - About 20 mA of stage current returns through VSS, and a long
       metal3 path between stage 3's source and lp_bias's replicas would
       put 11 to 19 mV between them, which no capacitance-only figure
       shows.
     - serious
     - Every source strap and lp_bias reach an 8 um metal5 VSS bus
       through metal5 branches of their own, and a design run with wire
       resistance.
     - The branch table from the drawn geometry and the design run of
       design notes section 20.
     - On paper each RF source lies within 1.6 mV of the replicas' VSS
       entry (stage 2 worst), against 2 mV. The bus is not a star, so the
       margin rests on the currents that share it. The design run with
       Magic's resistance extraction was started but its operating point
       did not finish in 17 minutes of CPU, so no simulated figure stands.
   * - DR34
     - A Verilog view listed as a kind-analog cell's verilog key is read
       by no check.
     - minor
     - The project's own test holds the view's ports to the schematic and
       the LEF, and an Icarus bench drives the control pins through all 16
       states against the RTL.
     - That test and bench in CI.
     - Not built yet: the Verilog view comes with the integration views.
