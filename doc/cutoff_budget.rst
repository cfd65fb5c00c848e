.. ---------------------------------------------------------------------------
.. cutoff_budget.rst   terms of the calibrated cutoff over the corners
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

C1 holds gate, junction and wire load besides its 19 MIM units: 28 unit
gates and 36 unit drains a side, about 11% of its whole capacitance at tt.
The device part follows the transistor corner and the bias, not the MIM
corner, so Cs carries unit gates and drains in the same proportion to its
MIM (a replica load, Architecture, section 6). Each plate of Cs holds 14 unit
gates, whose channel ends sit on their own rail, and 18 unit drains facing
gates held off, so the load draws no current and both plates stay alike for
the chopper. Cs is eight MIM units and a 19.4 µm trim square with this load.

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
   * - C1's gate, junction and wire load against Cs
     - C1 over Cs within 0.25% over the nine corners (3.2% with a pure-MIM
       Cs)
     - ``signoff sim benches/design.toml node_cap --corner C --samples 0``
       and the same bench in benches/crossings.toml, revision 0527bcf
       (section 3).
   * - Bias loop offset (replica output against vcm)
     - 0.19% a millivolt, inside one code step
     - The offset has σ = 2.5 mV over 15 samples (``signoff sim
       signoff/channel.toml bias_loop --corner ss_cold --samples 15``,
       revision 50ed54e, the bias regulator of the design). A 3 mV source in
       series with the error amplifier's vcm input moved the code at ss_cold
       from 50 to 46 and the calibrated cutoff at vcm from 97.41 to
       97.97 kHz (cutoff bench, nominal, revision 1f06fad, schematic with
       the extracted array). −3 mV moved the code from 49 to 53 and the
       cutoff from 96.29 to 95.69 kHz (revision 0527bcf). On revision
       98b0b45 the +3 mV source had moved the cutoff from 95.66 to
       99.62 kHz, 1.4% a millivolt.
   * - Filter cells against the replica, fc/Gm of the replica
     - 2.35% (σ), schematic; 1.74%, extracted array
     - ``signoff sim benches/design.toml biquad_ac --corner ss_cold
       --samples 30``, revision 4bd523e. The bias regulator is in this run,
       and its offset explains most of the spread (correlation 0.84).
       Without it, 1.42% remains.
   * - Filter rail switch, cells on vfilt against the replica on vddf
     - −0.18% at tt
     - The 800 µm switch that opens the filter cells during the
       calibration drops about 0.1 mV with the code held. Cutoff bench,
       nominal, code 36, 100.32 kHz at vcm on revision 4da2e67 against
       100.50 kHz at the same code on revision 217ca08, before the switch.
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
     - about ±0.6%
     - The rounded search keeps the nearest code, and one code moves the
       cutoff by 1.16% from code 49 to 50 (96.29 and 97.41 kHz, section 3
       and the bias loop row).
   * - DAC steps at the codes reached (41 to 56)
     - not run
     - No short run was made. The 30-sample record holds the term.

The replica is judged where the filter cells sit. Its gates take the test
voltage about the centre of the upper string, which is the gate of a
self-biased inverter of unit devices, and its outputs drive the
integrators' summing nodes, which sit at the trip point of their own unit
inverters. An offset of the bias loop therefore moves the replica and the
cells alike, and the search takes it out with the code (four codes, about
8% of the unit current, for 3 mV at ss_cold). What is left, +0.57% and
−0.62%, is smaller than one code step at these codes (1.2 to 1.5% of
cutoff), so these runs cannot tell it from the rounding. Larger devices in
the error amplifier with a four-unit replica and load, which would cut the
random offset, lowered the loop's phase margin to 50.6° at ss, 1.62 V, −40
C with res and cap low, so they were not kept (failure notes, section 6).
Main inverters of 12 units lowered the filter term but left the bias term
(design review, item L1).

3 Cutoff at vcm over the corners
================================

C1 over Cs and the calibrated cutoff at vcm are given below at the locked
corners and the crossings, without mismatch. C1 over Cs comes from the
node_cap bench on revision 462dc35 (pure-MIM Cs) and on revision 0527bcf
(``signoff sim benches/design.toml node_cap --corner C --samples 0``, and
benches/crossings.toml for the crossings). The cutoff comes from the cutoff
bench (``signoff sim benches/design.toml cutoff --corner C --samples 0``,
and ``signoff sim benches/crossings.toml cutoff`` for the crossings),
schematic with the extracted array, on revision 0527bcf with the replica
load alone and on revision 343812c with the supply fixes of the design
review's item P5 as well. The column of revision 4da2e67, with the filter
switched off during the calibration, comes from the channel bench
(``signoff sim signoff/channel.toml channel --corner C --samples 0`` at the
locked corners and ``make crossings`` at the others). The last column is
the cutoff before the replica load and the rounding search (revision
23a4e2e).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 16 16 16 12

   * - Corner
     - C1 over Cs, pure-MIM Cs
     - C1 over Cs
     - Code and cutoff, 0527bcf, kHz
     - Code and cutoff, 343812c, kHz
     - Code and cutoff, 4da2e67, kHz
     - Before, kHz
   * - tt
     - 2.0909
     - 2.1252
     - 34, 100.34
     - 36, 100.50
     - 36, 100.32
     - 100.34
   * - ss_cold
     - 2.0608
     - 2.1266
     - 49, 96.29
     - 49, 96.25
     - 49, 96.09
     - 98.55
   * - ff_hot
     - 2.1279
     - 2.1225
     - 23, 102.45
     - 25, 101.91
     - 25, 101.70
     - 99.01
   * - ss_cold_rc_low
     - 2.1176
     - 2.1272
     - 33, 96.97
     - 34, 98.25
     - 34, 98.08
     - 95.59
   * - ff_hot_rc_high
     - 2.0689
     - 2.1229
     - 37, 101.96
     - 40, 102.13
     - 40, 101.93
     - 101.96
   * - ss_cold_1v98
     - 2.0684
     - 2.1226
     - 49, 100.54
     - 52, 100.62
     - 52, 100.47
     - 100.54
   * - ss_hot_1v62
     - 2.0670
     - 2.1255
     - 36, 97.47
     - 38, 98.28
     - 38, 98.06
     - 97.47
   * - ff_hot_1v62
     - 2.1215
     - 2.1260
     - 24, 101.57
     - 25, 101.16
     - 25, 100.95
     - 98.16
   * - ff_cold_1v98
     - 2.1248
     - 2.1218
     - 33, 101.92
     - 36, 102.60
     - 36, 102.42
     - 100.49

The replica load holds C1 over Cs within 0.25% over the nine corners,
against 3.2% with a pure-MIM Cs. On revision 0527bcf each passive crossing
lay within one code step of its locked neighbour (ss_cold_rc_low 96.97
against ss_cold 96.29 kHz, ff_hot_rc_high 101.96 against ff_hot 102.45
kHz), where they lay about 3% apart before. What is left follows the supply
during the calibration. At ss, −40 C the search on revision 343812c reaches
code 49 at 1.62 V and 52 at 1.98 V, with cutoffs of 96.25 and 100.62 kHz,
while the held cutoff moves only 0.93% between the two supplies (Calibration
under disturbances). The front end thus judges the balance differently at
the two supplies, which the packet left on Cs at low supply and the test
voltage's dependence on vddf would both explain, but no short run has
separated them. One code moves the cutoff by 1.2 to 1.5% at these codes, so
the rounded search alone leaves up to about 0.7%. On revision 343812c the
cutoff at vcm lies between 96.25 and 102.60 kHz and within 1% of 100 kHz at
tt and ss_cold_1v98 only. On revision 4da2e67 every corner reaches the same
code as on 343812c, and the switch on the filter's rail lowers each held
cutoff by 0.15 to 0.22%, to 96.09 to 102.42 kHz, within 1% of 100 kHz at tt,
ss_cold_1v98 and ff_hot_1v62. The goal stands on signoff/pending under "V1
cutoff offset".

The variant calibrates through the same front end, so it was run with the
same Cs at tt and at the two passive crossings (``signoff sim
benches/design.toml cutoff3 --corner tt --samples 0 --at range30=0,1``, and
benches/crossings.toml for the crossings, revision 0527bcf, schematic).
Its banks were not retrimmed, because their ratio to the nodes does not
involve Cs. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 24 12 22 22 20

   * - Corner
     - Code
     - Cutoff at vcm, 100 kHz range, kHz
     - Cutoff at vcm, 30 kHz range, kHz
     - Ratio of the cutoffs
   * - tt
     - 34
     - 101.05
     - 30.33
     - 0.3001
   * - ss_cold_rc_low
     - 33
     - 97.27
     - 29.65
     - 0.3048
   * - ff_hot_rc_high
     - 37
     - 103.06
     - 30.58
     - 0.2967
   * - ss_cold_rc_low, revision efd2fdc
     - 33
     - 97.11
     - 29.60
     - 0.3048
   * - ff_hot_rc_high, revision efd2fdc
     - 40
     - 103.37
     - 30.67
     - 0.2967

The last two rows were run on revision efd2fdc, whose circuits carry the
supply fixes of item P5 as well (``signoff sim benches/crossings.toml
cutoff3 --corner ss_cold_rc_low,ff_hot_rc_high --samples 0 --at
range30=0,1``), beside the channel's 98.25 and 102.13 kHz at the same
crossings. The variant's nodes hold a non-MIM share of 16 to 19% against the 11% of
the channel's C1 that Cs follows, so the MIM corner still moves its cutoff
by part of that difference.

4 Record
========

The record was made with ``make mismatch MISMATCH_SAMPLES=10`` on revision
efd2fdc, the transconductor array from its extracted layout, at the locked
corners and both passive crossings (Calibrated cutoff with mismatch). Mean
± 3σ lies within 90 to 110 kHz at all five and within 95 to 105 kHz at
none: 95.83 to 107.17 kHz at tt, 90.52 to 100.11 at ss_cold, 98.06 to
105.91 at ff_hot, 91.58 to 101.77 at ss_cold_rc_low and 98.22 to 107.16 at
ff_hot_rc_high. The means spread from 95.32 to 102.69 kHz, which is the
calibration's supply term of section 3, and σ is 1.3 to 1.9%, so even a
centred mean at tt would leave 3σ at 5.6%. Of the terms of section 2 the
comparator and replica pair offsets and the filter cells against the
replica remain, since the bias loop's offset now moves the replica and the
cells alike.

5 Drift after calibration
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
