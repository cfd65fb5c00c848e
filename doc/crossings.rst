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
with ``make crossings CROSSINGS_JOBS=6`` on revision 4da2e67. The target runs
``signoff sim benches/crossings.toml BENCH --corner CROSSINGS --samples 0``
for the benches channel, cal_frontend, bias_loop, startup and strongarm, each
into its own folder under build/signoff. The benches that contain the filter
(channel, cal_frontend, bias_loop and startup) simulate the transconductor
array from its extracted layout and every other block from its schematic.
The strongarm bench runs the comparator's schematic alone. The target exited
with an error because the cal_frontend bench failed at two crossings
(section 4). The runs are not part of CI.

3 Results
=========

The channel figures are given below. The cutoff is given at vcm and as the
worst of the three input common-mode cases, as the fc row takes it. The
supply is the analog core's current with the code held. The supply during
calibration is the mean from cal_en rising to done and includes the
controller, which the bench counts at its typical 1.83 µA at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 14 6 9 9 8 8 9 8 8 11

   * - Corner
     - Code
     - Cutoff at vcm, kHz
     - Cutoff, worst, kHz
     - Gain, dB
     - HD3, dBc
     - Noise, µVrms
     - Done, µs
     - Supply, µA
     - Supply during calibration, µA
   * - ss_cold_1v98
     - 52
     - 100.47
     - 101.72
     - −0.41
     - −51.5
     - 39.3
     - 88.7
     - 6.31
     - 8.49
   * - ss_hot_1v62
     - 38
     - 98.06
     - 97.78
     - −0.26
     - −59.5
     - 47.4
     - 88.9
     - 8.10
     - 11.07
   * - ff_hot_1v62
     - 25
     - 100.95
     - 101.24
     - −0.27
     - −59.6
     - 50.7
     - 88.9
     - 6.71
     - 9.98
   * - ff_cold_1v98
     - 36
     - 102.42
     - 103.75
     - −0.43
     - −52.4
     - 42.1
     - 88.7
     - 5.18
     - 8.43
   * - ss_cold_rc_low
     - 34
     - 98.08
     - 96.85
     - −0.40
     - −51.4
     - 43.2
     - 88.9
     - 4.95
     - 7.77
   * - ff_hot_rc_high
     - 40
     - 101.93
     - 102.28
     - −0.28
     - −60.0
     - 46.2
     - 88.7
     - 8.42
     - 12.92

The bias, start-up, front-end and comparator figures are given below. The
phase margin is the least over codes 0, 32 and 63, with cal_en low and with
cal_en high, where the front end is powered and the filter is switched off.
The loop offset is the replica output against vcm at code 32. Start-up is the
time at which vddf and vcm have settled after vdd reaches 1.62 V on a 1 µs
ramp. The margin is what is left of the controller's 28 µs wait after
power-good once the replica offset and the unit current have also settled to
their tighter bands. The comparator is strobed ten times with +1 mV and
−1 mV in turn, and the regeneration is the longest of its decisions.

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
     - 64.7
     - 0.08
     - 8.6
     - 11.7
     - 51.78
     - 4.35
     - 0 of 10
     - 4.2
   * - ss_hot_1v62
     - 70.7
     - −0.24
     - 6.0
     - 15.7
     - not found
     - not found
     - 0 of 10
     - 8.6
   * - ff_hot_1v62
     - 59.8
     - −0.14
     - 6.5
     - 17.2
     - not found
     - not found
     - 0 of 10
     - 6.8
   * - ff_cold_1v98
     - 52.9
     - 0.21
     - 8.0
     - 14.1
     - 35.95
     - 3.08
     - 0 of 10
     - 3.4
   * - ss_cold_rc_low
     - 52.7
     - −0.42
     - 9.3
     - 12.8
     - 33.69
     - 2.89
     - 0 of 10
     - 76.1
   * - ff_hot_rc_high
     - 71.5
     - 0.54
     - 5.1
     - 16.3
     - 40.11
     - 7.27
     - 0 of 10
     - 2.8

4 Findings
==========

The channel calibrates at every crossing. Its cutoff lies within 96.85 to
103.75 kHz against 90 to 110 kHz, and so also within the stretch goal of 95
to 105 kHz. Done rises at most 88.9 µs after power-good. With the code held
the analog core draws 4.95 to 8.42 µA, above the stretch goal of 8 µA at
ss_hot_1v62 and ff_hot_rc_high. During the calibration the channel draws 7.77
to 12.92 µA, below the 15 µA that the specification sets at tt. Start-up
takes at most 9.3 µs (ss_cold_rc_low) against 20 µs, and at least 11.7 µs of
the controller's wait is left (ss_cold_1v98).

On the present bias regulator the margin at code 0 fails the 55° limit at ff,
−40 C, 1.98 V (ff_cold_1v98, 52.9°) and at ss, −40 C, 1.62 V with low
resistors and capacitors (ss_cold_rc_low, 52.7°), a code that no search sets
there. At these two crossings the margin is 70.1° and 70.5° at code 32, and
73.4° and 71.5° at code 0 with cal_en high, and the channel's searches end on
codes 36 and 34. At the other four crossings the least margin is 59.8°
(ff_hot_1v62, code 0). The table gives this least margin. On revision 23a4e2e
it was at least 63.9° at every crossing, which no longer holds.

The front-end bench found no balance at ss_hot_1v62 and ff_hot_1v62. At
ss_hot_1v62 its search ended at code 37, and the integrated difference was
positive at every code the bench read: 13.540 mV at 36, 7.226 mV at 37 and
0.674 mV at 38. At ff_hot_1v62 the search ended at code 24, with 9.637 mV at
23, 5.190 mV at 24 and 0.485 mV at 25. In both cases the comparator dropped
the code above although its integrated difference at the strobe fall was
positive, so the search stopped below the balance. The bench reads the code
below its search's end, for a search that ends one code high, but not the
code above, so it finds no change of sign. The cause is not found. The
comparator's own bench decides ±1 mV correctly at both crossings, and the
channel's searches end on codes 38 and 25 there. At ss_cold_rc_low, where
the search ended one code high on revision 23a4e2e, it now ends at code 33
below a balance of 33.69.

Where the front-end bench found a balance, the channel's code is the code
nearest to it: 52 against 51.78 at ss_cold_1v98, 36 against 35.95 at
ff_cold_1v98, 34 against 33.69 at ss_cold_rc_low and 40 against 40.11 at
ff_hot_rc_high.

The comparator decides every strobe correctly at every crossing. It
regenerates in 76 ns at ss, 1.62 V, −40 C with low resistors and capacitors,
against 3 to 9 ns elsewhere, and still decides within the 900 ns that the
controller allows. At ss_hot_1v62, ff_hot_1v62, ff_cold_1v98 and
ff_hot_rc_high its output already stood high when the first strobe fell, so
the first decision has no regeneration time there and the largest is taken
over the other nine.
