.. ---------------------------------------------------------------------------
.. model_records.rst   long records of the channel on the model
.. ---------------------------------------------------------------------------

==================================
Long records on the model
==================================

1 Run
=====

Every figure of this record comes from the real-number model, not from the
transistors. At each process corner the model bench runs the blocks (the
DAC and replica over codes, at -40, 27 and 85 C and at both supply ends,
the array's two-port, the MIM squares and the test voltages) and fits the
model's parameters. The model is then calibrated by sar_ctrl in Icarus.
Between the fit points the model follows its own equations, so a figure
away from the corner's temperature and supply rests on the fitted laws.
The record was written by scripts/model_record.py.

The run is identified below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Command
     - ``make model-records MODEL_CORNERS=tt,ss_cold,ff_hot``
   * - Revision
     - 1814730, with uncommitted changes
   * - Corners
     - tt, ss_cold, ff_hot

2 Cutoff over temperature and supply
====================================

The channel is calibrated once at 27 C at each supply, and its code is then
held while the temperature moves from -40 to 85 C in 5 C steps. The cutoff is
given below in kHz, with its change from the value at 27 C over the sweep.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 10 10 10 10 20

   * - Process corner
     - vdd, V
     - Code
     - -40 C
     - 0 C
     - 27 C
     - 85 C
     - Change over -40 to 85 C, %
   * - tt
     - 1.62
     - 35
     - 91.9
     - 96.8
     - 100.4
     - 109.5
     - -8.5 to +9.0
   * - tt
     - 1.80
     - 34
     - 91.7
     - 96.6
     - 100.3
     - 109.3
     - -8.5 to +9.0
   * - tt
     - 1.98
     - 34
     - 92.9
     - 97.8
     - 101.5
     - 110.7
     - -8.5 to +9.0
   * - ss_cold
     - 1.62
     - 43
     - 89.5
     - 94.3
     - 98.0
     - 106.9
     - -8.6 to +9.1
   * - ss_cold
     - 1.80
     - 42
     - 89.8
     - 94.7
     - 98.3
     - 107.3
     - -8.6 to +9.1
   * - ss_cold
     - 1.98
     - 41
     - 90.1
     - 95.0
     - 98.6
     - 107.6
     - -8.6 to +9.1
   * - ff_hot
     - 1.62
     - 28
     - 92.0
     - 96.6
     - 100.0
     - 108.4
     - -8.0 to +8.4
   * - ff_hot
     - 1.80
     - 27
     - 91.6
     - 96.2
     - 99.6
     - 107.9
     - -8.0 to +8.4
   * - ff_hot
     - 1.98
     - 27
     - 92.6
     - 97.3
     - 100.7
     - 109.1
     - -8.0 to +8.4

3 Code against the reference current
====================================

The PTAT reference is scaled from 0.70 to 1.30 times its 40 nA at 27 C, and
the channel is calibrated at 27 C and 1.8 V. The code reached and the
calibrated cutoff in kHz are given below. A code of 0 or 63 means that the
search ran out of range.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 8 10 8 10

   * - Reference scale
     - tt code
     - tt kHz
     - ss_cold code
     - ss_cold kHz
     - ff_hot code
     - ff_hot kHz
   * - 0.70
     - 63
     - 101.0
     - 63
     - 88.9
     - 53
     - 100.4
   * - 0.75
     - 57
     - 101.3
     - 63
     - 94.9
     - 47
     - 100.0
   * - 0.80
     - 51
     - 100.8
     - 60
     - 97.8
     - 42
     - 99.9
   * - 0.85
     - 46
     - 100.7
     - 55
     - 98.3
     - 38
     - 100.4
   * - 0.90
     - 42
     - 101.1
     - 50
     - 98.1
     - 34
     - 100.2
   * - 0.95
     - 38
     - 101.0
     - 46
     - 98.4
     - 31
     - 100.9
   * - 1.00
     - 34
     - 100.3
     - 42
     - 98.3
     - 27
     - 99.6
   * - 1.05
     - 31
     - 100.5
     - 38
     - 97.7
     - 25
     - 100.9
   * - 1.10
     - 28
     - 100.3
     - 35
     - 97.9
     - 22
     - 100.2
   * - 1.15
     - 26
     - 101.3
     - 32
     - 97.8
     - 20
     - 100.9
   * - 1.20
     - 23
     - 100.3
     - 29
     - 97.3
     - 17
     - 99.3
   * - 1.25
     - 21
     - 100.6
     - 27
     - 98.0
     - 15
     - 99.2
   * - 1.30
     - 19
     - 100.7
     - 25
     - 98.4
     - 14
     - 100.9
