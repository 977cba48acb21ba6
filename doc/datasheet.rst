.. ----------------------------------------------------------------------------
.. datasheet.rst  ladder-pulse driver amplifier datasheet
.. ----------------------------------------------------------------------------

=======================================
ladder-pulse 3.1 to 4.8 GHz driver
=======================================

1. Description
==============

ladder-pulse is a three-stage shunt-peaked common-source amplifier for the
3.1 to 4.8 GHz band of an impulse-radio UWB transmitter, on SKY130 1.8 V
devices. Stage 1 is matched to 50 ohm by resistive shunt feedback and an
L-section, stage 2 peaks near the upper band edge, and stage 3 drives 50 ohm
through a series MIM capacitor. The peaking inductors are lumped models with a
Q of 8 at 3.95 GHz, outside the stage cells. A bias block copies the bench
reference current into a 1/20 diode replica of each RF device and feeds each
gate through a 3.3 kohm and 30 pF filter. A test block with a synthesised
decoder reads the output envelope or a stage current at ATEST. A 3 kohm
bleed ties each RF port to VSS inside the IP.

The three stage cells are drawn (section 6). Every figure below is from a
simulation with the stages extracted from their layouts and lp_bias, lp_test
and the decoder as schematic with estimated wire loads. No figure is from
the model, which is not built yet.

2. Pins
=======

The IP has the pins below. Inputs are static 1.8 V CMOS levels.

========= ========= ================================================================
Pin       Direction Function
========= ========= ================================================================
RFIN      input     50 ohm RF input, DC blocked, 3 kohm to VSS
RFOUT     output    50 ohm RF output through the series MIM C2, 3 kohm to VSS
VDD, VSS  supply    1.71 to 1.89 V, with up to 50 mV of ripple at 20 MHz
IREF      input     50 uA reference current into the pin (pin at 0.92 to 1.04 V)
TEST_EN   input     high turns the test block on
SEL[1:0]  input     ATEST source: 00 detector, 01 replica, 10 stage-1 copy, 11 stage-3 copy
ATEST     analog    detector or replica voltage, or a 1:100 stage current sunk from the pin
========= ========= ================================================================

With TEST_EN low every transmission gate is off, the detector tails carry no
current and ATEST is high impedance. While SEL is 1x the tester must hold
ATEST between 1.4 and 1.7 V.

3. Characteristics
==================

The table below gives the figures of the whole sign-off run of 2026-12-22
(``signoff run signoff/ladder_pulse.toml``, extracted stages) over the
corners tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C, resistors and capacitors
low), ss_cold (1.71 V, -20 C, high) and ff_cold (1.89 V, -20 C, high), with a
50 ohm source and load.

============================================ ======== ======== ======== ======== ======
Parameter                                    tt       ss_hot   ss_cold  ff_cold  Unit
============================================ ======== ======== ======== ======== ======
Average S21, 3.1 to 4.8 GHz                  15.01    10.89    16.85    18.59    dB
Worst S11 in band                            -11.1    -12.2    -11.0    -9.9     dB
Worst S22 in band                            -10.4    -10.2    -10.1    -10.6    dB
Flatness (peak to peak)                      0.85     0.76     1.37     1.32     dB
Group delay, mean                            123      131      120      116      ps
Group-delay variation (half peak to peak)    4.33     3.43     5.24     5.51     ps
Least mu, 10 MHz to 30 GHz                   1.0346   1.0396   1.0313   1.0308
Output 1 dB compression at 4 GHz             2.20     1.14     1.79     2.81     dBm
Supply sideband, 50 mV ripple at 20 MHz      -40.3    -40.8    -39.9    -38.2    dBc
Pulse gain, Gaussian pulse at 3.95 GHz       14.97    10.92    16.71    18.47    dB
Pulse fidelity                               0.989    0.991    0.993    0.992
Detector gain error at -20 dBm               0.15     0.88     0.23     0.31     dB
Stage-1 loop gain, peak                      -6.3     -6.5     -5.5     -4.9     dB
============================================ ======== ======== ======== ======== ======

The specification holds power at tt only, where the IP draws 37.7 mW with
the test block on: 35.8 mW in the stages, 1.85 mW in the bias block and
decoder, and 0.06 mW in the test block. The flatness stretch goal (1 dB) is
missed at ss_cold and ff_cold. Over 8 mismatch samples at tt the detector
error is 0.31 dB or less.

4. Test modes
=============

The detector reading is converted to output power by one curve made at tt
on the extracted stages (``make detector-curve``), and the gain read is that
power less the input power. Each 1:100 current copy is cascoded from LD, so
its drain sits near its stage's drain whatever the tester holds. The table
gives the copies read by the copy bench with ATEST held at 1.4 V and at
1.7 V, against 1/100 of each stage's drain current.

=========================== ======== ======== ======== ======== ======
Copy at ATEST               tt       ss_hot   ss_cold  ff_cold  Unit
=========================== ======== ======== ======== ======== ======
Stage 1, ATEST at 1.4 V     43.8     42.3     41.3     47.2     uA
Stage 1, ATEST at 1.7 V     44.1     42.4     41.4     47.7     uA
Stage 1 drain current / 100 44.9     43.9     42.6     46.8     uA
Stage 3, ATEST at 1.4 V     117.4    114.9    113.5    123.0    uA
Stage 3, ATEST at 1.7 V     117.9    115.2    113.9    124.0    uA
Stage 3 drain current / 100 119.0    118.4    115.0    120.4    uA
=========================== ======== ======== ======== ======== ======

The systematic copy error is 3.7 % or less at these corners and 6.2 % at
the crossing ss, 1.89 V, -20 C with low resistors. Mismatch of the single
copy finger spreads the reading by about 7 % (sigma) at tt.

5. Curves
=========

The S-parameters and group delay at the four corners, and the pulse at tt,
are from the same sign-off run (``make plots``), on the extracted stages.

.. image:: plots/s_parameters.png
.. image:: plots/group_delay.png
.. image:: plots/pulse.png

6. Drawn stages
===============

The three stage cells are drawn by layout/lp_stages.tcl with the kit's Magic
device generators (``make layout``) and pass DRC and LVS in the sign-off run
of signoff/ladder_pulse_core.toml. The inductors, lp_bias, lp_test and the
decoder are not drawn. The table gives each cell's size.

========= ============== ========== ========================================
Cell      Size (um)      Area (um2) Contents
========= ============== ========== ========================================
lp_stage1 102.9 by 36.6  3761       M1 (100 x 1.2 um), copy and cascode,
                                    R2, R1, Cfb, C1 (2 units), CSH, bleed
lp_stage2 32.2 by 27.3   881        M2 (20 x 2 um), R3, Cc2, Rb2
lp_stage3 75.6 by 55.2   4175       M3 (100 x 1.6 um), copy and cascode,
                                    R4, Cc3, C2 (2 units), Rb3, bleed
========= ============== ========== ========================================

The load resistors are res_high_po segments 5.73 um wide, whose sheet
resistance is 319.8 ohm per square in the kit's Magic generator, with a dummy
segment at each end of the row. The MIMs are cap_mim_m3_1 at about 2 fF/um2,
so 2 pF takes 990 um2, drawn as two units because the generator stops at
30 um. The pictures are made from the built GDS by ``make layout-plots``.

.. image:: plots/lp_stage1.png
.. image:: plots/lp_stage2.png
.. image:: plots/lp_stage3.png
