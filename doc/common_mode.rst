.. ---------------------------------------------------------------------------
.. common_mode.rst   cutoff against the input common mode
.. ---------------------------------------------------------------------------

==========================================
Cutoff against the input common mode
==========================================

1 Mechanism
===========

An input common-mode error reaches the internal node, at Gm3's input,
through Gm1 and the positive common-mode loop through Gm3 and Gm2. Every
gm_cell output carries, for common mode, a diode and a cross load inverter
of L units each, so the gain from the filter input to the internal node is
(M/4L)/(1 − G), where M is the main unit count and G the common-mode loop
gain that scripts/netlists.py computes and holds to at most 0.5. Off vcm the
gm of an inverter moves, because the NMOS and PMOS slope factors differ at
−40 C, so the cutoff moves with the input common mode. The load inverters
hold the size of the error at the internal node. The size of the gm shift
per millivolt is set by the unit inverter and is not changed here.

The gains for the main count of 8 are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25

   * - Load units
     - Loop gain G
     - Input to internal node
   * - 3
     - 0.27
     - 0.91
   * - 4
     - 0.17
     - 0.60
   * - 5
     - 0.11
     - 0.45
   * - 6
     - 0.08
     - 0.36

2 Sensitivity
=============

The sensitivity is the cutoff at vcm − 3 mV less that at vcm + 3 mV, over
the cutoff at vcm and 6 mV. The figures come from the schematic. The biquad
figures were made with ``signoff sim benches/design.toml biquad_ac --corner
ss_cold --samples 30 -j 1`` (biquad, bias regulator and DAC at code 49, mean
over 30 samples), and the channel figures with ``signoff sim
signoff/channel.toml channel --corner CORNER --samples 0`` (nominal circuit,
calibrated). C1 is 20 units with 3 load units and 19 units otherwise. The
3-unit rows were run on revision 3f95d9a with the biquad_ac bench added, the
5-unit rows on revision 7c641db, and the 4 and 6-unit rows on 7c641db with
only LOAD_UNITS changed.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Load units
     - Biquad, ss_cold, %/mV
     - Channel, ss_cold, %/mV
     - Channel, tt, %/mV
     - Supply current at tt, µA
   * - 3
     - 0.87
     - 0.87 (97.9, 95.3, 92.9 kHz)
     - 0.49 (100.8, 99.3, 97.9 kHz)
     - 5.1
   * - 4
     - 0.57
     -
     -
     -
   * - 5
     - 0.42
     - 0.43 (98.4, 97.1, 95.9 kHz)
     - 0.23 (101.2, 100.5, 99.8 kHz)
     - 6.5
   * - 6
     - 0.35
     -
     -
     -

The design carries 5 load units. Each added unit costs 16 unit currents
(0.64 µA at tt) and adds gate load to C1, which lowered the calibrated
cutoff by 2.4% at 5 units, so C1 is 19 units. The 30-sample spread of the
sensitivity at 5 units is small (σ of 0.014 %/mV), so the term is nearly
systematic.

On the extracted array (revision 4bd523e, channel bench, nominal) the three
cutoffs at ss_cold are 96.86, 95.66 and 94.52 kHz, so 0.41% a millivolt, and
at tt 99.43, 98.69 and 98.02 kHz, so 0.24% a millivolt. The term stands in
the cutoff budget at ss_cold (Cutoff budget) beside the other terms.
