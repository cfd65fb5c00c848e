.. ---------------------------------------------------------------------------
.. crossings.rst   every block at the crossed corners
.. ---------------------------------------------------------------------------

==============================
Crossed corners
==============================

1 Corners
=========

The locked corners pair the slow process with low temperature and low
supply, and the fast process with high temperature and high supply. The
specification's ranges also allow the crossings below, which are defined in
benches/crossings.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 22

   * - Corner
     - Process
     - vdd, V
     - Temperature, C
     - Resistors and capacitors
   * - ss_cold_1v98
     - ss
     - 1.98
     - −40
     - high
   * - ss_hot_1v62
     - ss
     - 1.62
     - 85
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold_1v98
     - ff
     - 1.98
     - −40
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - −40
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high

2 Run
=====

Each block's short bench was run once at every crossing, without mismatch,
with ``make crossings CROSSINGS_JOBS=4`` on revision 23a4e2e. The target runs
``signoff sim benches/crossings.toml BENCH --corner CROSSINGS --samples 0``
for the benches channel, cal_frontend, bias_loop, startup and strongarm, each
into its own folder under build/signoff. The transconductor array is
simulated from its extracted layout in the channel bench, and every other
block from the schematic. The runs are not part of CI.

3 Results
=========

The channel figures are given below. The cutoff is given at vcm and as the
worst of the three input common-mode cases, as the fc row takes it.

.. list-table::
   :header-rows: 1
   :widths: 16 7 10 10 9 9 9 9 9

   * - Corner
     - Code
     - Cutoff at vcm, kHz
     - Cutoff, worst, kHz
     - Gain, dB
     - HD3, dBc
     - Noise, µVrms
     - Done, µs
     - Supply, µA
   * - ss_cold_1v98
     - 49
     - 100.54
     - 101.79
     - −0.42
     - −51.4
     - 39.4
     - 80.7
     - 6.30
   * - ss_hot_1v62
     - 36
     - 97.47
     - 97.19
     - −0.26
     - −59.5
     - 47.7
     - 80.9
     - 8.04
   * - ff_hot_1v62
     - 22
     - 98.16
     - 97.92
     - −0.27
     - −59.4
     - 51.8
     - 80.9
     - 6.51
   * - ff_cold_1v98
     - 32
     - 100.49
     - 101.74
     - −0.44
     - −52.3
     - 42.9
     - 80.7
     - 5.06
   * - ss_cold_rc_low
     - 32
     - 95.59
     - 94.43
     - −0.38
     - −51.4
     - 44.0
     - 80.9
     - 4.83
   * - ff_hot_rc_high
     - 37
     - 101.96
     - 102.32
     - −0.28
     - −60.1
     - 46.2
     - 80.7
     - 8.41

The bias, start-up, front-end and comparator figures are given below. The
phase margin is the least over codes 0, 32 and 63 with and without the
calibration replica. The loop offset is the replica output against vcm.
Start-up is the time at which vddf and vcm have settled after vdd reaches
1.62 V, and the margin is what is left of the controller's 28 µs wait after
power-good.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 11 10 9 9

   * - Corner
     - Phase margin, °
     - Loop offset, mV
     - Start-up, µs
     - Margin, µs
     - Front-end balance, code
     - Front end, mV a LSB
     - Wrong decisions
     - Regeneration, ns
   * - ss_cold_1v98
     - 76.9
     - 0.44
     - 7.0
     - 20.9
     - 50.28
     - 4.67
     - 0 of 10
     - 4.2
   * - ss_hot_1v62
     - 80.4
     - −0.22
     - 6.4
     - 21.6
     - 37.13
     - 6.92
     - 0 of 10
     - 8.6
   * - ff_hot_1v62
     - 70.8
     - 0.00
     - 6.4
     - 21.6
     - 23.15
     - 4.91
     - 0 of 10
     - 6.8
   * - ff_cold_1v98
     - 65.4
     - 0.66
     - 7.1
     - 20.9
     - 33.48
     - 3.28
     - 0 of 10
     - 3.4
   * - ss_cold_rc_low
     - 63.9
     - −0.96
     - 7.9
     - 20.0
     - not found
     - not found
     - 0 of 10
     - 76.1
   * - ff_hot_rc_high
     - 79.9
     - 1.33
     - 6.4
     - 21.5
     - 38.48
     - 6.80
     - 0 of 10
     - 2.8

4 Findings
==========

Every block works at every crossing, and every built row of the
specification that the benches report holds there: the cutoff lies within
94.4 to 102.3 kHz against 90 to 110 kHz, the phase margin is at least 63.9°
against 55°, and start-up takes at most 7.9 µs against 20 µs.

The front-end bench found no balance at ss_cold_rc_low. Its own search ended
at code 34, but the integrated difference was already negative there
(−1.74 mV at code 34 and −4.82 mV at code 35), so the search kept a code
whose integrated difference reads as above balance. The cause is not found.
The bench run fails there, and the case is listed on signoff/pending under
"V1 cutoff offset". The same bench at tt on this revision also ended its
search one code high (code 35, −0.07 mV), so it fails whenever its search
overshoots. The bench now also runs the code below its search's end, and on
revision 5c17ca4 it gives a balance of 33.41 at ss_cold_rc_low, where the
channel's code was 32.

At the other five crossings the channel's own search ended one code below
the floor of the front-end balance (for example code 36 against 37.13 at
ss_hot_1v62). The front-end bench decides each code from a reset, while the
channel decides it after the previous code step, so the bias loop's
settling within the controller's settle cycles is the first suspect. This
is one of the open terms of the calibrated cutoff (see the design review,
item V1).

The comparator regenerates in 76 ns at ss, 1.62 V, −40 C, against 3 to 9 ns
elsewhere, and still decides within the 900 ns that the controller allows.
