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
     - d292d2f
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
     - 39
     - 97.0
     - 102.1
     - 106.0
     - 115.5
     - -8.5 to +9.0
   * - tt
     - 1.80
     - 38
     - 96.9
     - 102.0
     - 105.9
     - 115.4
     - -8.5 to +9.0
   * - tt
     - 1.98
     - 37
     - 96.8
     - 101.9
     - 105.8
     - 115.3
     - -8.5 to +9.0
   * - ss_cold
     - 1.62
     - 49
     - 96.3
     - 101.4
     - 105.3
     - 114.9
     - -8.6 to +9.1
   * - ss_cold
     - 1.80
     - 48
     - 96.7
     - 101.9
     - 105.8
     - 115.4
     - -8.6 to +9.1
   * - ss_cold
     - 1.98
     - 47
     - 97.1
     - 102.3
     - 106.2
     - 115.9
     - -8.6 to +9.1
   * - ff_hot
     - 1.62
     - 30
     - 94.9
     - 99.6
     - 103.2
     - 111.8
     - -8.0 to +8.3
   * - ff_hot
     - 1.80
     - 29
     - 94.5
     - 99.3
     - 102.8
     - 111.3
     - -8.0 to +8.4
   * - ff_hot
     - 1.98
     - 29
     - 95.6
     - 100.4
     - 103.9
     - 112.6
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
     - 56
     - 103.7
   * - 0.75
     - 61
     - 105.6
     - 63
     - 94.9
     - 50
     - 103.6
   * - 0.80
     - 55
     - 105.3
     - 63
     - 100.8
     - 45
     - 103.7
   * - 0.85
     - 50
     - 105.5
     - 62
     - 105.7
     - 40
     - 103.1
   * - 0.90
     - 45
     - 104.9
     - 57
     - 105.9
     - 36
     - 103.1
   * - 0.95
     - 41
     - 105.0
     - 52
     - 105.5
     - 33
     - 104.0
   * - 1.00
     - 38
     - 105.9
     - 48
     - 105.8
     - 29
     - 102.8
   * - 1.05
     - 34
     - 104.9
     - 44
     - 105.5
     - 27
     - 104.3
   * - 1.10
     - 31
     - 104.9
     - 41
     - 106.2
     - 24
     - 103.7
   * - 1.15
     - 28
     - 104.5
     - 38
     - 106.4
     - 21
     - 102.7
   * - 1.20
     - 26
     - 105.3
     - 35
     - 106.3
     - 19
     - 103.1
   * - 1.25
     - 24
     - 105.9
     - 32
     - 105.8
     - 17
     - 103.2
   * - 1.30
     - 21
     - 104.4
     - 29
     - 104.9
     - 15
     - 102.9
