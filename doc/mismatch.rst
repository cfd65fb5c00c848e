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
of the cutoff bench of the design configuration: the calibration from the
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
     - ``make mismatch MISMATCH_CORNERS=tt,ss_cold,ff_hot MISMATCH_SAMPLES=30 MISMATCH_JOBS=8``
   * - Revision
     - 774ba65
   * - Corners
     - tt, ss_cold, ff_hot
   * - Samples a corner
     - 30

2 Cutoff
========

The calibrated cutoff at each corner is summarised below in kHz against the
specification's limit of 90 to 110 kHz. Sigma is the sample standard
deviation over the runs that gave a cutoff, and the worst sample is the one
farthest from 100 kHz.

.. list-table::
   :header-rows: 1
   :widths: 8 8 7 7 7 18 9 9 9 7

   * - Corner
     - Runs with a cutoff
     - Mean
     - Sigma
     - Sigma, %
     - Worst sample
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Within the limit at 3 sigma
     - Failures
   * - tt
     - 30 of 30
     - 100.07
     - 2.05
     - 2.05
     - 103.24 (sample 19, seed 19)
     - 93.91
     - 106.22
     - yes
     - 0
   * - ss_cold
     - 30 of 30
     - 97.05
     - 2.40
     - 2.47
     - 93.61 (sample 25, seed 25)
     - 89.85
     - 104.25
     - no
     - 0
   * - ff_hot
     - 30 of 30
     - 99.21
     - 1.92
     - 1.94
     - 96.47 (sample 4, seed 4)
     - 93.44
     - 104.98
     - yes
     - 0

3 Failures
==========

Every sample calibrated and gave a cutoff within the limit.

4 Samples
=========

The code reached and the cutoff of each sample are given below.

.. list-table::
   :header-rows: 1
   :widths: 8 6 10 6 10 6 10

   * - Sample
     - tt code
     - tt kHz
     - ss_cold code
     - ss_cold kHz
     - ff_hot code
     - ff_hot kHz
   * - 1
     - 29
     - 96.83
     - 43
     - 94.73
     - 18
     - 96.71
   * - 2
     - 37
     - 102.61
     - 56
     - 101.59
     - 24
     - 101.92
   * - 3
     - 34
     - 101.58
     - 51
     - 97.82
     - 21
     - 98.16
   * - 4
     - 31
     - 97.35
     - 46
     - 95.07
     - 19
     - 96.47
   * - 5
     - 33
     - 96.93
     - 50
     - 94.45
     - 20
     - 96.61
   * - 6
     - 29
     - 101.44
     - 43
     - 97.16
     - 18
     - 101.03
   * - 7
     - 32
     - 102.06
     - 48
     - 98.01
     - 20
     - 100.85
   * - 8
     - 34
     - 100.87
     - 51
     - 96.94
     - 21
     - 99.33
   * - 9
     - 36
     - 98.17
     - 54
     - 95.42
     - 22
     - 97.67
   * - 10
     - 39
     - 100.91
     - 57
     - 95.61
     - 25
     - 100.33
   * - 11
     - 34
     - 99.06
     - 51
     - 95.74
     - 22
     - 101.26
   * - 12
     - 32
     - 98.84
     - 48
     - 97.78
     - 19
     - 97.60
   * - 13
     - 28
     - 96.84
     - 43
     - 95.80
     - 17
     - 96.61
   * - 14
     - 35
     - 101.49
     - 51
     - 96.55
     - 22
     - 100.40
   * - 15
     - 31
     - 97.16
     - 46
     - 94.18
     - 19
     - 96.66
   * - 16
     - 30
     - 99.27
     - 46
     - 97.22
     - 18
     - 98.71
   * - 17
     - 32
     - 102.84
     - 45
     - 96.30
     - 19
     - 100.65
   * - 18
     - 40
     - 101.16
     - 60
     - 96.86
     - 26
     - 101.38
   * - 19
     - 40
     - 103.24
     - 60
     - 98.75
     - 26
     - 103.52
   * - 20
     - 34
     - 101.94
     - 51
     - 101.30
     - 22
     - 101.81
   * - 21
     - 38
     - 102.75
     - 56
     - 97.59
     - 24
     - 101.04
   * - 22
     - 35
     - 101.43
     - 54
     - 103.54
     - 22
     - 100.69
   * - 23
     - 35
     - 101.58
     - 51
     - 96.55
     - 21
     - 99.17
   * - 24
     - 32
     - 98.75
     - 48
     - 96.97
     - 20
     - 98.29
   * - 25
     - 30
     - 98.38
     - 44
     - 93.61
     - 18
     - 97.60
   * - 26
     - 30
     - 98.86
     - 45
     - 95.82
     - 18
     - 97.71
   * - 27
     - 35
     - 101.42
     - 54
     - 102.26
     - 22
     - 99.36
   * - 28
     - 33
     - 101.72
     - 49
     - 97.20
     - 20
     - 98.73
   * - 29
     - 32
     - 98.25
     - 48
     - 96.14
     - 20
     - 98.59
   * - 30
     - 35
     - 98.31
     - 51
     - 94.54
     - 21
     - 97.41
