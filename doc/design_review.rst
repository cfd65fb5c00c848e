.. ---------------------------------------------------------------------------
.. design_review.rst   review findings on the channel plan
.. ---------------------------------------------------------------------------

====================================
Design review of the channel
====================================

1 Scope
=======

The channel plan was reviewed twice before and during the first cut, by
reading and arithmetic on the kit's model files. The first review gave
findings R1 to R11. The second gave four cases, listed here as S1 to S4.
Each finding keeps its failing case, its severity, the fix that the design
carries or the reason for none, and the test or run that covers it. The
status column says what has been run so far, and at which corner.

2 First review
==============

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The calibration nodes are passive, so one LSB gives well under 3 mV at
       the comparator and its offset decides.
     - high
     - Cs packets and replica currents go into the virtual grounds of cal_int,
       two unit-inverter integrators with Ci near 1 pF. The strobe falls at a
       fixed phase after a φ2 transfer.
     - Bench cal_frontend, code at the two codes either side of balance. The
       comparator input must differ by at least 9 mV a LSB with the right
       sign. STATUS_R1
   * - R2
     - The replica pair's offset (σ near 1.2 mV) is compared against the test
       voltage, which moves the calibrated Gm by about 6% at 1σ.
     - high
     - Chopping inside each decision. ΔV is reversed at mid-window. See S1 for
       the change to how the integrator's offset is cancelled.
     - Channel bench with a 3 mV threshold shift on one replica device, a
       patch on a copy outside CI. Belongs to the corners work, not run yet.
   * - R3
     - With single-unit inverters σ(fc) is 5 to 7% at ss_cold.
     - high
     - Main inverters of 8 units and load inverters of 2 units, with current
       and capacitors scaled by the unit count.
     - 30-sample mismatch run of the biquad at ss_cold. Belongs to the corners
       work, not run yet.
   * - R4
     - The passband gain misses ±1 dB at ss_cold with the input common mode
       10 mV off vcm.
     - high
     - The input common mode is specified within ±3 mV of vcm. R3 cuts the
       random term.
     - Channel bench, gain row at vcm − 3 mV, vcm and vcm + 3 mV (worst of
       the three reported). The mismatch run at ss_cold belongs to the
       corners work. STATUS_R4
   * - R5
     - The bias loop crosses over near 1 MHz with Cc = 0.5 pF, and the phase
       margin falls below 55°.
     - medium
     - Cc near 1.7 pF at the pass-device gate.
     - Bench bias_loop at codes 0, 32 and 63, with the filter load alone and
       with the calibration load added. STATUS_R5
   * - R6
     - Flicker noise of single-unit inverters is three times its allowance.
     - medium
     - The R3 scaling cuts it by the root of 8.
     - Noise row of the channel bench. STATUS_R6
   * - R7
     - Two-cycle integrations at the first bits fall below the comparator
       offset, and an early wrong decision cannot be undone.
     - medium
     - Every decision integrates 2 + 2 chopped cycles, about 12 mV a LSB.
     - Self-checking controller bench around the model with a ±3 mV offset
       and targets at every bit boundary. Not built yet, listed as pending.
       The cosimulation test of the controller checks the 2 + 2 schedule.
   * - R8
     - At ss_cold vdd settles exactly at 1.62 V, so a power-good at 1.62 V
       may never assert.
     - medium
     - The bench asserts pg at 1.55 V, and the start-up wait is 26 cycles.
     - Channel bench, supply through 10 Ω with pg at 1.55 V, and the startup
       bench with the 100 µs ramp. STATUS_R8
   * - R9
     - At ΔV = 20 mV the calibration sets the large-signal gm, so fc sits
       1 to 2.3% low.
     - medium
     - ΔV = 12 mV, and Cs is centred on the measured residue.
     - fc row without mismatch. STATUS_R9
   * - R10
     - The cutoff follows C1, not C2, so the plan's formula and budget line
       were wrong.
     - medium
     - f0 = √2·k·fclk·Cs/(2π·C1), and Cs is matched against C1 (same MIM
       unit).
     - fc row.
   * - R11
     - HD3 is near −50 dBc, not −60 dBc.
     - low
     - The budget states −48 to −52 dBc. The −40 dBc limit still holds.
     - hd3 row. STATUS_R11

3 Second review
===============

The cases of the second review are listed below. Each was checked by the
shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - S1
     - Chopping reverses ΔV and the connections to the integrator but not the
       integrator, so the integrators' own offset (σ near 1.2 mV) adds in
       both halves and moves the balance point by about 10% per σ.
     - high
     - The replica outputs stay on their integrator. At the chop edge ΔV is
       reversed and the two feedback capacitors are exchanged between the
       integrator inverters, so the signal adds on each capacitor and both
       offsets cancel.
     - STATUS_S1
   * - S2
     - A 2-unit integrator empties Cs with a time constant near 4 µs against
       a 0.5 µs phase, so Cs reads as a conductance near 2 µS and the search
       ends at code 0.
     - high
     - 42 units a side in cal_int. The pass device, dropout and bias loop are
       sized with that load on vddf, and bias_loop runs with it.
     - STATUS_S2
   * - S3
     - For common mode the Gm2 and Gm3 loop is positive feedback, so a 3 mV
       input common-mode error becomes 6 mV at Gm3's input and moves the
       cutoff by about 5%.
     - medium
     - The channel bench measures every filter row at vcm − 3 mV, vcm and
       vcm + 3 mV and reports the worst.
     - STATUS_S3
   * - S4
     - Growing only the main inverters to 12 units raises the positive
       common-mode loop gain from 0.5 to 0.9.
     - medium
     - The load inverters scale with the main inverters (a quarter of the
       main count), and the netlist generator refuses any count whose
       common-mode loop gain exceeds 0.5.
     - tests/test_netlists.py (8/2 and 12/3 give 0.5, 12/2 gives 0.9 and is
       refused). Passes.
