.. ---------------------------------------------------------------------------
.. cutoff_budget.rst   terms of the calibrated cutoff at ss_cold
.. ---------------------------------------------------------------------------

==============================
Cutoff budget
==============================

1 Design
========

The calibration sets the replica's Gm to k·fclk·Cs, so the cutoff rests on
Cs over C1 and the clock. What moves it after calibration is any difference
between the replica, as the front end judges it, and the four filter
cells, and any error of the search itself. ss_cold is the worst corner for
most terms, because the unit inverters run at the lowest current and
temperature there. The terms below were each measured by a short run, and
the calibrated cutoff with every term at once is recorded over 30 mismatch
samples a corner in Calibrated cutoff with mismatch.

2 Terms at ss_cold
==================

The terms are given below as a share of the cutoff. A random term is given
as 1σ. Terms that overlap are said to.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Term
     - Share
     - Run
   * - Bias loop offset (replica output against vcm)
     - about 3.5% (σ)
     - The offset has σ = 2.5 mV over 15 samples (``signoff sim
       signoff/channel.toml bias_loop --corner ss_cold --samples 15``,
       revision 50ed54e, the bias regulator of the design). A 3 mV source at
       the error amplifier's vcm input moved the calibrated cutoff from
       95.66 to 99.62 kHz (cutoff bench, nominal, revision 98b0b45), so
       1.4% a millivolt. The share is the product of the two.
   * - Filter cells against the replica, fc/Gm of the replica
     - 2.35% (σ), schematic; 1.74%, extracted array
     - ``signoff sim benches/design.toml biquad_ac --corner ss_cold
       --samples 30``, revision 4bd523e. The bias regulator is in this run,
       and its offset explains most of the spread (correlation 0.84).
       Without it, 1.42% remains.
   * - Input common mode, ±3 mV
     - ±1.2%
     - Channel bench, nominal, revision 4bd523e, 0.41% a millivolt (see
       Cutoff against the input common mode).
   * - Comparator offset
     - about 0.5% (σ)
     - σ = 1.0 mV over 30 samples (``signoff sim benches/design.toml
       strongarm_offset --corner ss_cold --samples 30``, revision 5b57c7c),
       at 4.2 mV a LSB and 2.0% a code at code 49.
   * - Replica pair offset, 3 mV on one side
     - 1.3%
     - Front-end bench at tt, 0.87 LSB (design review, item R2).
   * - Integrator offset, 3 mV on one input
     - about 2.5 LSB
     - Front-end bench at tt by hand, before the corners work (design
       review, item S1). The integrators' own offset spread was not run
       separately.
   * - DAC quantisation
     - 0 to −2.0%
     - The search keeps the last code below balance, and one code is 2.0%
       at code 49.
   * - DAC steps at the codes reached (41 to 56)
     - not run
     - No short run was made. The 30-sample record holds the term.

The bias loop's offset is the largest term measured alone, but the product
of its spread and its sensitivity overstates it, because the record of the
calibrated cutoff at ss_cold, with every term at once, has a smaller σ
(section 3). The 3 mV source moves only the amplifier, while the sampled
offset also holds the mismatch of bias_reg's replica and load, and the two
were not separated. Half of the offset lies between vcm, at
which the front end judges the replica, and the trip point at which the
filter cells sit, and the replica and the cells do not move alike with it.
Larger devices in the error amplifier with a four-unit replica and load,
which would cut the random offset, lowered the loop's phase margin to 50.6°
at ss, 1.62 V, −40 C with res and cap low, so they were not kept (failure
notes, section 6). Main inverters of 12 units lowered the filter term but left the bias
term (design review, item L1).

3 Record
========

The record was made with ``make mismatch`` on revision 774ba65, the
transconductor array from its extracted layout. Its summary is given
below in kHz, and every sample is listed in Calibrated cutoff with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 24 24

   * - Corner
     - Mean
     - σ
     - Worst sample
     - Mean ± 3σ
     - Within 90 to 110 kHz at 3σ
   * - tt
     - 100.07
     - 2.05
     - 103.24
     - 93.91 to 106.22
     - yes
   * - ss_cold
     - 97.05
     - 2.40
     - 93.61
     - 89.85 to 104.25
     - no, by 0.15 kHz
   * - ff_hot
     - 99.21
     - 1.92
     - 96.47
     - 93.44 to 104.98
     - yes

Every sample calibrated and met the cutoff row. The spread at ss_cold, σ of
2.47%, is smaller than the bias term alone would give, and its mean sits
2.9% low, which is the systematic part of the design review's item V1. With
the mean at 100 kHz the 3σ range at ss_cold would hold the limit.

4 Drift after calibration
=========================

A calibration at 27 C sets the code, and with it the unit current at
iptat·(32 + code)/64. The reference is PTAT, so the units' gm would stay
constant only if their gm/I fell as 1/T, as in deep weak inversion. In the
kit's model the unit's gm/I falls more slowly, because the subthreshold
slope factor grows as the temperature falls. The figures below come from
one unit self-biased at its trip point with the PTAT current (``signoff sim
benches/design.toml unit_gm_temp --corner tt --samples 0``, revision
99c5146, schematic unit). The other corners give the same figures within
0.2%.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Temperature
     - −40 C
     - 27 C
     - 85 C
   * - gm/I, V\ :sup:`−1`
     - 54.12
     - 46.31
     - 41.31
   * - gm against 27 C
     - −9.2%
     - 0
     - +6.4%

gm/I thus follows T to the power −0.62 at the cold end and −0.65 at the hot
end, and the held cutoff follows the unit's gm. The held-code cutoff of the
whole channel was run with the reference current scaled as T to the power
0, 0.5 and 1 (``signoff sim benches/design.toml drift_slope --corner
ss_cold,ff_hot --samples 0``, revision e1c3a6c, extracted array, code 32).
The drift from 27 C is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Reference exponent
     - ss, −40 C
     - ss, 85 C
     - ff, −40 C
     - ff, 85 C
   * - 0
     - +13.63%
     - −9.18%
     - +14.72%
     - −9.58%
   * - 0.5
     - +0.81%
     - −1.38%
     - +1.94%
     - −1.96%
   * - 1 (PTAT, the design)
     - −10.54%
     - +7.01%
     - −9.40%
     - +6.39%

The drift crosses zero at an exponent of 0.54 to 0.62. Two changes were
weighed against it.

- A reference of that slope would need a temperature-flat current beside
  the PTAT pin current, and so a reference block of its own. The
  specification gives the DAC a PTAT reference from the bench, so this
  block is not built, and the drift stays reported.
- A deeper inversion level does not help. The same unit bench with both
  devices four times wider gave −10.4% and +4.7% for the unit's gm at
  −40 and 85 C, and a quarter of the width gave −8.0% and +6.7%, so the
  slope factor sets the drift at any width that the array can take. These
  two cases were run by hand on copies of the unit and are not kept as
  benches.

The system's remedy is a re-calibration request (cal_req) after the
temperature has moved. The drift rows of the channel and the variant,
fc_drift and fc3_drift, report the figure at ss_cold and ff_hot, and the
datasheet states it.
