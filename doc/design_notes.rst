.. ----------------------------------------------------------------------------
.. design_notes.rst  Design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=================================
ladder-pulse design notes
=================================

Each note gives a failure met while designing the first cut, its cause and
its fix. Figures are from schematic runs (``signoff sim`` on the named bench
and corner) unless marked otherwise.

1. Stages
=========

1.1 Gain spread across corners
------------------------------

With the plan's inductors (L1 3 nH, L2 1.5 nH, L3 2.5 nH, L4 1.2 nH) the band
average of S21 was 13.4 dB at tt, 8.38 dB at ss_hot and 17.7 dB at ff_cold
(design_stages, stand-in bias), only 0.4 dB over the 8 dB limit at ss_hot.
The currents are fixed by the mirrors, so gm at a fixed current follows the
mobility (about -15 % at 85 C and +22 % at -20 C) on top of the resistor
corner (about 12 %). Changing R1 between 300 and 500 ohm moved the gain level
but not the spread, because the stage-1 loop gain is below one.

Fix: L3 raised to 3.5 nH and L4 to 1.5 nH, which adds about 1.3 dB at every
corner with the group-delay variation still under 3 ps. The whole IP then
gives 9.93 dB at ss_hot and 18.68 dB at ff_cold (sp bench). The plan's
16 dB ceiling at ff_cold is missed. That ceiling was set for compression
margin, and the input 1 dB compression point at ff_cold is -15.4 dBm, 4.6 dB
above the -20 dBm test level, so it is left as it is. A bias current that
rises with temperature (constant gm) would narrow the spread and is the
first change to try if the ss_hot margin must grow.

1.2 Input match without the shunt capacitor
-------------------------------------------

Without a shunt MIM at IN, S11 reached -10.2 dB at ss_hot. A 133 fF shunt MIM
(8 x 8 um) at IN with L1 at 2.5 nH forms the L-section, and S11 is -12.5 dB or
better at every corner.

1.3 mu factor at low frequency
------------------------------

Both ports are DC blocked, so at low frequency mu tends to 1/\|S22\|, which is
1.0001 at 10 MHz. That meets the row only by a small, passive margin, so the
extraction reads mu over exactly 10 MHz to 30 GHz and keeps full precision.
Above 1 GHz mu is 1.28 or more at every corner.

1.4 Gate ripple above the per-path budget at ss_cold
----------------------------------------------------

The supply .ac design run (design_supply) gives gate3/VDD of 0.0445 at
ss_cold and 0.0407 at ff_cold, against the plan's 0.04 for each path. The
BIASx nodes read 0.010 to 0.020 of VDD in the whole IP, against 0.003 for
lp_bias alone (design_bias), because the gate ripple returns into Cf through
each Rbx. The governing row still holds with margin: the ripple bench gives
-39.8 dBc at ss_cold and -38.0 dBc at ff_cold against -30 dBc. No change was
made in the first cut. A larger Cf on BIAS3, or a lower Rb3 with a larger
Cc3 at the same 300 ps, is the fix if the margin is needed.

2. Bias block
=============

2.1 Self-biased PMOS reference
------------------------------

A self-biased PMOS reference with its sink at the cascode gate was rejected
before any run. That node would sit near 0.25 V at ss_cold with VDD at
1.66 V, too low for a cascoded sink while the PMOS VSG is about 1.17 V. The
cascode gate now comes from its own PMOS diode with a single NMOS sink.

2.2 Cascode gate too low
------------------------

With the cascode-gate diode at W 1 um, L 2 um, the gate GC sat at 0.10 V and
its NMOS sink was in triode. At W 2.5 um, L 1 um, GC is 0.465 V at tt and the
top PMOS devices keep about 0.2 V of VSD.

2.3 NMOS mirror margin at ss_hot
--------------------------------

With the cascode-gate resistor Rn at 5 kohm, the mirror device MN0 had only
49 mV over Vdsat at ss_hot, where res_high_po is low. Rn is now 6 kohm,
giving 77 mV.

2.4 Mirror mismatch
-------------------

The replica current sigma was 2.7 % in a 20-sample mismatch run at tt. NMOS
mirrors were lengthened from 1 to 2 um (2.3 %), then the top PMOS devices
from 0.5 to 1 um at double width (1.4 %). The remaining RF-current sigma of
2.2 to 3.9 % comes from the replica-to-RF ratio of the L 0.18 um replicas.

2.5 Replica finger width
------------------------

Replicas drawn in 2 um fingers put M1 at 4.46 mA, because the stage cells
use 1.2 um and 1.6 um fingers. The replicas now use the stage cells' finger
widths (5 x 1.2 um, 1 x 2 um, 5 x 1.6 um) and were retuned.

2.6 Replica VGS at ss_cold
--------------------------

The replicas of M2 and M3 have a VGS of 1.098 V and 1.076 V at ss_cold,
above the plan's 1.0 V guide, because the RF devices run at 87.5 and
75 uA/um at L 0.18 um. The guide exists to keep the PMOS sources saturated,
and they are: at ss_cold with VDD at 1.66 V every PMOS has 73 mV or more of
VSD over Vdsat (design_bias). No change was made; meeting 1.0 V would need
wider M2 and M3 at a lower current density.

3. Test block
=============

3.1 Tail headroom at ss_cold
----------------------------

The first detector (W 20 um, L 0.25 um) left 74 mV of VDS over Vdsat on the
tail at ss_cold with SENSE at 0.85 V. Moving the follower to L 0.15 um raised
its source by about 80 mV, and a wider tail (W 20 um, L 1 um) lowered its
Vdsat. The margin is now 135 mV (design_test, ss_cold).

3.2 Stage-3 copy through its transmission gate at ss_cold
---------------------------------------------------------

With a 20 um PMOS in the SI3 gate, the drop at ss_cold with ATEST at 1.2 V
was 137 mV, because the NMOS is nearly off there. The PMOS is now 60 um and
the drop is 34 mV.

3.3 Tester on the pin during the operating point
------------------------------------------------

A tester source forced onto ATEST through the selected gate pulled the
detector's source to the tester voltage. The benches now connect the
tester's hold source through a relay that is open except while a current
copy is read.

3.4 Conversion range
--------------------

The detector-minus-replica difference is 37, 106 and 183 mV at 0.1, 0.2 and
0.3 V of swing at SENSE (design_test, tt). A weak-inversion follower gives a
ratio of about 5 between the ends, so the range cannot be held to 30 to
150 mV. The conversion curve (``make detector-curve``) spans 9 to 349 mV,
which covers the readings at -20 dBm at every corner (35 to 177 mV).

3.5 Replica read too early
--------------------------

With the ATEST load of the benches (2 pF and 10 Mohm), the replica read
100 to 120 ns after a 60 ns SEL change was 4.9 mV high, because ATEST is
pulled down only by the 10 uA tail. The detector and curve benches now read
the replica 100 ns after the change.

3.6 Follower gm/Id at ss_hot
----------------------------

The followers run at a gm/Id of 19.3 at ss_hot, under the plan's 20, and at
23 to 28 at the other corners. The weak-inversion limit at 85 C is about 21.
The detector row holds at ss_hot with 1.75 dB or less of error over the
mismatch samples (detector bench), so no change was made.

4. Benches
==========

4.1 Power read before the bias settled
--------------------------------------

The first power bench read its SEL windows from 0.9 us, 0.8 us after the
supply ramp, and the power still rose by 0.5 mW over the run, so the test
block's share came out negative. The bias filters settle with about 110 ns
(Rf Cf and the replica's 1/gm), so 0.1 % takes about 1.5 us. The windows now
start at 2.1 us.

4.2 ngspice control language
----------------------------

A vector made in one plot is gone once another analysis opens a new plot,
so each figure is written to the bench's settings file before the next
analysis. ``$&step.txt`` is read as the vector ``step.txt``; file names are
written ``p1db_{$&step}.txt``. ``meas`` takes a vector, not an expression
such as ``real(zin)``. An inductor's current is ``i(l.x...l1)``, without
``#branch``.

4.3 CPU time per time point
---------------------------

Measured with ``rusage all`` at tt on the schematic, one thread each:

======== =========== ============ ==================
Bench    Time points Analysis (s) CPU per point (ms)
======== =========== ============ ==================
main     55,740      27.1         0.49
ripple   55,008      33.7         0.61
======== =========== ============ ==================

No global maximum step is set. The main bench holds its step to 2.5 ps only
over the quiet and pulse windows, with an idle clock source, because its
behavioural pulse source sets no breakpoints.

5. Design runs
==============

These runs are made by hand with ``signoff sim``; no row reads them. All are
schematic.

5.1 Supply ripple transfer
--------------------------

design_supply is an .ac run from VDD through the whole IP. The ratios below
are at 20 MHz.

========= ======== ======== ======== ======== ======== ========
Corner    gate1    gate2    gate3    BIAS1    BIAS2    BIAS3
========= ======== ======== ======== ======== ======== ========
tt        0.0303   0.0315   0.0383   0.0113   0.0124   0.0197
ss_cold   0.0349   0.0368   0.0445   0.0110   0.0122   0.0196
ff_cold   0.0324   0.0343   0.0407   0.0097   0.0107   0.0171
========= ======== ======== ======== ======== ======== ========

5.2 Bias headroom and supply sweep
----------------------------------

design_bias holds each RF device's drain at its tt voltage (1.19, 1.25 and
1.04 V) with its gate on BIASx. At ss_cold with VDD at 1.66 V the least PMOS
VSD over Vdsat is 73 mV (top devices) and 178 mV (cascodes), the largest
PMOS Vdsat is 0.144 V (ss_hot), and the least NMOS margin is 99 mV. Over a VDD
sweep from 1.6 to 1.95 V each RF-device current stays within 0.143 %. IBT is
9.97 to 10.01 uA with EN high and 20 pA or less with EN low. lp_bias draws
1.05 mA at tt.

5.3 Detector tail headroom
--------------------------

design_test at ss_cold with SENSE at 0.85 V gives 135 mV of tail VDS over
Vdsat and 9.23 uA of tail current. At tt the margin is 201 mV.

5.4 Crossings
-------------

tb/design/crossings.toml puts fast transistors with low resistors and slow
ones with high resistors, at both ends of the supply and temperature ranges.
The tail margin is that of the detector at SENSE 0.85 V.
The sp and detector benches and the bias and test design runs were run once
at each crossing, and every block works there.

=========== ====================== ======== ============ =========== =================== ================
Crossing    Conditions             S21 (dB) S11 max (dB) GD var (ps) Detector error (dB) Tail margin (mV)
=========== ====================== ======== ============ =========== =================== ================
ff_hot_low  ff, 1.71 V, 85 C, low  10.82    -13.3        1.00        0.46                275
ff_cold_low ff, 1.89 V, -20 C, low 15.93    -11.7        0.61        0.74                226
ss_hot_high ss, 1.71 V, 85 C, high 12.95    -12.6        1.17        1.26                193
ss_cold_low ss, 1.89 V, -20 C, low 14.45    -12.9        1.06        0.35                139
=========== ====================== ======== ============ =========== =================== ================

Every crossing meets the rows of these benches. The flatness stretch goal is
missed at ff_hot_low (1.16 dB), ff_cold_low (1.04 dB) and ss_cold_low
(1.19 dB), as it is at ss_hot.
