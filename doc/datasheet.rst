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
decoder reads the output envelope or a stage current at ATEST.

Every figure in this datasheet is from a schematic simulation (transistors
with estimated wire loads). No figure is from an extracted layout or from the
model, which are not built yet.

2. Pins
=======

The IP has the pins below. Inputs are static 1.8 V CMOS levels.

========= ========= ================================================================
Pin       Direction Function
========= ========= ================================================================
RFIN      input     50 ohm RF input, DC blocked
RFOUT     output    50 ohm RF output through the series MIM C2
VDD, VSS  supply    1.71 to 1.89 V, with up to 50 mV of ripple at 20 MHz
IREF      input     50 uA reference current into the pin (pin at 0.92 to 1.04 V)
TEST_EN   input     high turns the test block on
SEL[1:0]  input     ATEST source: 00 detector, 01 replica, 10 stage-1 copy, 11 stage-3 copy
ATEST     analog    detector or replica voltage, or a 1:100 stage current sunk from the pin
========= ========= ================================================================

With TEST_EN low every transmission gate is off, the detector tails carry no
current and ATEST is high impedance. While SEL is 1x the tester holds ATEST
between 0.6 and 1.2 V.

3. Characteristics
==================

The table below gives the figures of the whole sign-off run of 2026-12-22
(``signoff run signoff/ladder_pulse.toml``) and, for figures that this run
prints at fewer corners, of ``signoff sim`` runs of the same benches and
netlists, over the corners tt (1.80 V,
27 C), ss_hot (1.71 V, 85 C, resistors and capacitors low), ss_cold (1.71 V,
-20 C, high) and ff_cold (1.89 V, -20 C, high), with a 50 ohm source and load.

============================================ ======== ======== ======== ======== ======
Parameter                                    tt       ss_hot   ss_cold  ff_cold  Unit
============================================ ======== ======== ======== ======== ======
Average S21, 3.1 to 4.8 GHz                  14.63    9.93     17.00    18.68    dB
Worst S11 in band                            -14.2    -12.7    -14.0    -12.5    dB
Worst S22 in band                            -11.2    -11.9    -10.7    -10.7    dB
Flatness (peak to peak)                      0.41     1.25     0.57     0.58     dB
Group delay, mean                            101      103      101      98       ps
Group-delay variation (half peak to peak)    0.76     1.77     2.03     2.71     ps
Output 1 dB compression at 4 GHz             1.46     0.16     1.30     2.21     dBm
Supply sideband, 50 mV ripple at 20 MHz      -40.0    -40.6    -39.8    -38.0    dBc
Supply power, test block on                  37.8     35.9     35.0     40.3     mW
Pulse gain, Gaussian pulse at 3.95 GHz       14.55    9.93     16.82    18.49    dB
Pulse fidelity                               0.992    0.987    0.994    0.994
Detector gain error at -20 dBm               0.16     0.89     0.27     0.25     dB
Stage-1 loop gain, peak                      -5.0     -5.4     -5.2     -4.6     dB
============================================ ======== ======== ======== ======== ======

The specification holds power at tt only. At tt the
power divides into 35.9 mW in the stages, 1.85 mW in the bias block and
decoder, and 0.06 mW in the test block.

4. Test modes
=============

The detector reading is converted to output power by one curve made at tt
(``make detector-curve``), and the gain read is that power less the input
power. The current copies below were read in the main bench with ATEST held
at 0.6 V and at 1.2 V, against 1/100 of each stage's drain current.

=========================== ======== ======== ======== ======== ======
Copy at ATEST               tt       ss_hot   ss_cold  ff_cold  Unit
=========================== ======== ======== ======== ======== ======
Stage 1, ATEST at 0.6 V     36.7     35.9     32.8     36.5     uA
Stage 1, ATEST at 1.2 V     44.5     41.7     39.7     48.5     uA
Stage 1 drain current / 100 44.6     44.4     41.7     44.8     uA
Stage 3, ATEST at 0.6 V     106.5    105.5    103.2    103.0    uA
Stage 3, ATEST at 1.2 V     123.6    119.1    117.8    132.0    uA
Stage 3 drain current / 100 119.5    119.6    115.5    119.7    uA
=========================== ======== ======== ======== ======== ======

5. Curves
=========

The S-parameters and group delay at the four corners, and the pulse at tt,
are from the same sign-off run (``make plots``).

.. image:: plots/s_parameters.png
.. image:: plots/group_delay.png
.. image:: plots/pulse.png
