.. ---------------------------------------------------------------------------
.. gm_array.rst   layout of the transconductor array
.. ---------------------------------------------------------------------------

======================================
Transconductor array layout
======================================

1 Design
========

gm_array is drawn as one row of 164 unit inverters, 442.8 µm by 35.4 µm. The four
transconductors, the calibration replica and the dummies all use the same
devices, taps and rails, so every unit sees the same surroundings. The
transconductors' units (inv_switched) take their pfet sources from vfilt,
which the biquad's switch opens during the calibration, while the replica
and the dummies (inv_unit) keep theirs on vddf. The layout is drawn by
scripts/gm_array_layout.py with klayout.db into build/gds/gm_array.gds
(`make layout`, a part of `make all`). The script takes its unit counts and
its connections from the netlists that scripts/netlists.py types out, so a
change of MAIN_UNITS, LOAD_UNITS or DUMMY_UNITS redraws the row.

1.1 Unit cell
-------------

The unit cell holds the two devices with a common vertical gate, its taps
and its share of the rails. It is drawn in two variants that differ only in
the pfet source: inv_unit straps it in li to the well tap on the vddf rail,
and inv_switched takes it up a met1 strip to the vfilt line. Its geometry is
given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value
     - Note
   * - Pitch × height
     - 2.7 × 35.4 µm
     - Cells abut, and rails, wells and implants merge.
   * - nfet_01v8
     - W 10 µm, L 1 µm
     - Source and drain reach 0.29 µm past the gate, as the schematic's ad and as.
   * - pfet_01v8
     - W 20 µm, L 1 µm
     - In an n-well that runs the length of the row.
   * - Substrate tap
     - under the vss rail
     - 10.8 µm at most from any n-diffusion.
   * - Well tap
     - beside the pfet and under the vddf rail
     - An L-shaped tap. A tap on the rail alone left the pfet's lower end 20.8 µm away, beyond the 15 µm of rule LU.3.
   * - Gate and drain strips
     - met1, 0.32 µm wide
     - Each takes one via1 to the bus.
   * - Source strip, inv_switched
     - met1, 0.32 µm wide
     - One via1 to the vfilt line, 0.32 µm from the gate strip.

1.2 Placement
-------------

The row is mirror symmetric about its centre. Each transconductor puts half
of its units each side, with the units that drive outp and outm alternating.
The main inverters and both output halves of every transconductor therefore
share one centroid, at the centre of the row, where the 16 replica units sit.
The replica thus sees the same linear gradients as the four cells.

The load units are placed in mirrored pairs of one group. With five units a
load group, the last unit of a diode group and that of the cross-coupled
group on the same output are left over. They are mirrored against each other
next to the replica, so the units on each output still share the centroid,
and each load group alone lies at most 3.1 unit pitches (8.4 µm) off it. An
even LOAD_UNITS centres every group.

Two dummy units sit at each end of the row, with their gates on vddf and
their drains on vss.

1.3 Wiring
----------

Eleven met2 lines, 0.6 µm wide on a 1.6 µm pitch, run the length of the row
over the pfets, one for each signal port and the top one for vfilt. Every
unit drops one via1 from its gate strip and one from its drain strip to the
lines of its nets, and each transconductor unit one from its source strip to
vfilt. The replica and dummy sources are strapped in li to the taps, and the
rails are met1. The n-well and every well tap stay on vddf, so the well is
biased while vfilt is open.

2 Ports
=======

Every port is labelled on metal in the top cell, at the left end of the row,
as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Connects
   * - inp, inm
     - met2
     - Gates of Gm1's main inverters
   * - xp, xm
     - met2
     - Internal node across C1
   * - yp, ym
     - met2
     - Output node across C2
   * - rep_inp, rep_inm
     - met2
     - Replica gates
   * - rep_outp, rep_outm
     - met2
     - Replica drains
   * - vfilt
     - met2
     - pfet sources of the four transconductors
   * - vddf
     - met1
     - Replica and dummy pfet sources, n-well, dummy gates
   * - vss
     - met1
     - nfet sources, substrate, dummy drains

3 Verification
==============

The array is signed off with `signoff run signoff/gm_array.toml` as `make
test` runs it, on a clean clone of revision 4da2e67. DRC is clean in the
kit's KLayout deck and in Magic's full rules, and netgen matches the
circuits (328 devices and 13 ports). The results are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Result
   * - DRC violations, KLayout and Magic
     - 0
     - 0
   * - LVS
     - match
     - unique match
   * - Area, µm²
     - reported
     - 15,642
   * - Extracted wiring capacitance, fF
     - reported
     - 3,678 (vfilt 971, vddf 1,829)
   * - Passband gain at 1 kHz, dB, tt
     - −1 to 1
     - −0.32 to −0.19
   * - Passband gain at 1 kHz, dB, ss_cold
     - −1 to 1
     - −0.34 to −0.19
   * - Passband gain at 1 kHz, dB, ff_hot
     - −1 to 1
     - −0.34 to −0.20

The gain rows come from the extracted array, with four mismatch samples a
corner. The bench (benches/array.sp) builds the biquad with C1 and C2 from
the schematic and its rail switch closed, biases it with the schematics of
bias_reg and idac6 at the reset code, drives the inputs from a buffer of vcm through 1 kΩ, and loads
each output with 0.2 pF and vcm with 0.5 pF. The replica is parked with its
gates at vddf. The extracted capacitance between the two lines of a pair
is below 0.1 pF, about 1% of C2.

A missing gate mcon in the unit cell is planted as a layout fault
(tests/faults/gm_array_gate_mcon.patch), and LVS catches it.

4 Picture
=========

The figure below is generated by scripts/gm_array_picture.py (`make
picture`) from the layout of revision 4da2e67. Wells and implants are
hidden.

.. figure:: gm_array.png
   :width: 100%

   The drawn array, with the met2 lines over the pfets (top) and the nfets
   (bottom).
