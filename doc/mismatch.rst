.. ---------------------------------------------------------------------------
.. mismatch.rst   calibrated cutoff over mismatch samples
.. ---------------------------------------------------------------------------

======================================
Calibrated cutoff with mismatch
======================================

1 Run
=====

The transconductor array is simulated from its extracted layout, and the
other blocks from the schematic with estimated wire loads, with the
controller cosimulated. Each sample is one run
of the cutoff bench (the design configuration at the locked corners, the
crossings configuration at the crossed corners): the calibration from the
supply ramp, then the response at the code reached with the input common
mode at vcm - 3 mV, vcm and vcm + 3 mV. The cutoff of a sample is the worst
of the three cases, as in the fc row. Samples take the fixed seeds of the
sign-off tool. The record was written by scripts/mismatch_record.py.

The run is identified below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Command
     - ``make mismatch MISMATCH_SAMPLES=10``
   * - Revision
     - efd2fdc
   * - Corners
     - tt, ss_cold, ff_hot, ss_cold_rc_low, ff_hot_rc_high
   * - Samples a corner
     - 10
   * - Wall time
     - 44 minutes

2 Cutoff
========

The calibrated cutoff at each corner is summarised below in kHz against the
specification's limit of 90 to 110 kHz and its stretch goal of
95 to 105 kHz. Sigma is the sample standard deviation over the
runs that gave a cutoff, and the worst sample is the one farthest from
100 kHz.

.. list-table::
   :header-rows: 1
   :widths: 8 8 7 7 7 16 8 8 8 8 6

   * - Corner
     - Runs with a cutoff
     - Mean
     - Sigma
     - Sigma, %
     - Worst sample
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Limit met at 3 sigma
     - Goal met at 3 sigma
     - Failures
   * - tt
     - 10 of 10
     - 101.50
     - 1.89
     - 1.86
     - 103.44 (sample 6, seed 6)
     - 95.83
     - 107.17
     - yes
     - no
     - 0
   * - ss_cold
     - 10 of 10
     - 95.32
     - 1.60
     - 1.68
     - 92.14 (sample 3, seed 3)
     - 90.52
     - 100.11
     - yes
     - no
     - 0
   * - ff_hot
     - 10 of 10
     - 101.98
     - 1.31
     - 1.28
     - 103.48 (sample 1, seed 1)
     - 98.06
     - 105.91
     - yes
     - no
     - 0
   * - ss_cold_rc_low
     - 10 of 10
     - 96.67
     - 1.70
     - 1.76
     - 93.72 (sample 3, seed 3)
     - 91.58
     - 101.77
     - yes
     - no
     - 0
   * - ff_hot_rc_high
     - 10 of 10
     - 102.69
     - 1.49
     - 1.45
     - 104.94 (sample 6, seed 6)
     - 98.22
     - 107.16
     - yes
     - no
     - 0

3 Failures
==========

Every sample calibrated and gave a cutoff within the limit.

4 Samples
=========

The code reached and the cutoff of each sample are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 6 10 6 10 6 10 6 10 6 10

   * - Sample
     - tt code
     - tt kHz
     - ss_cold code
     - ss_cold kHz
     - ff_hot code
     - ff_hot kHz
     - ss_cold_rc_low code
     - ss_cold_rc_low kHz
     - ff_hot_rc_high code
     - ff_hot_rc_high kHz
   * - 1
     - 33
     - 102.75
     - 43
     - 95.98
     - 23
     - 103.48
     - 29
     - 97.77
     - 37
     - 102.85
   * - 2
     - 35
     - 101.85
     - 48
     - 96.88
     - 24
     - 100.83
     - 32
     - 97.50
     - 39
     - 102.33
   * - 3
     - 33
     - 97.97
     - 44
     - 92.14
     - 23
     - 99.41
     - 30
     - 93.72
     - 37
     - 99.61
   * - 4
     - 36
     - 102.71
     - 48
     - 96.00
     - 24
     - 102.35
     - 32
     - 96.27
     - 40
     - 104.19
   * - 5
     - 32
     - 101.35
     - 43
     - 95.55
     - 23
     - 103.09
     - 30
     - 98.38
     - 37
     - 102.93
   * - 6
     - 38
     - 103.44
     - 51
     - 96.97
     - 26
     - 103.44
     - 35
     - 98.09
     - 42
     - 104.94
   * - 7
     - 31
     - 101.59
     - 42
     - 96.20
     - 21
     - 101.63
     - 27
     - 96.77
     - 36
     - 102.83
   * - 8
     - 35
     - 98.32
     - 48
     - 93.46
     - 24
     - 101.00
     - 32
     - 94.11
     - 39
     - 101.14
   * - 9
     - 30
     - 103.08
     - 40
     - 96.09
     - 20
     - 102.76
     - 26
     - 98.37
     - 35
     - 103.45
   * - 10
     - 36
     - 101.93
     - 46
     - 93.89
     - 24
     - 101.84
     - 32
     - 95.78
     - 40
     - 102.64
