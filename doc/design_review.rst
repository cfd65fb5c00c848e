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
The built channel was then run at its corners and crossings (V1 to V4),
the load resizing was read (L1 to L9), and the built channel with the
plan's changes for the precision of the cutoff was read and disturbed
(P1 to P7 and T1 to T5), the third-order variant as built was read
(W1 to W9), and the filter's switched rail was read as it was built
(G1 to G4, with the supply fault behind it as C1).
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
       sign. Runs without mismatch (make frontend, schematic): 4.8 mV a LSB at
       tt (balance at code 32.7), 4.2 mV at ss_cold (code 50.2) and 5.1 mV
       at ff_hot (code 20.1), with the right sign at each. Open: below the
       9 mV asked. The cause is not settled. The integrators take only
       about 95% of each Cs packet within a phase (see S2), and each
       comparator input adds about 0.8 pF to an integrator output. Neither
       has been shown to account for the factor of two. The model bench's
       front-end run (one decision at three codes about the balance,
       revision 966efae, schematic with the extracted array) gives a packet
       share of 0.93 to 0.97 but an integrating capacitance of 1.85 to
       2.51 pF over tt, ss_cold and ff_hot against the 0.98 pF of one Ci,
       so the factor lies at the integrators' virtual grounds rather than
       in the packet transfer. A smaller Ci was tried (failure notes,
       Front end short of 9 mV a LSB with a smaller Ci): 6.41 mV a LSB with
       a 16 µm square and 7.30 mV with an 11 µm square, each moving the
       balance by 8 to 17 codes, so neither was kept. Open after three
       attempts, on signoff/pending.
   * - R2
     - The replica pair's offset (σ near 1.2 mV) is compared against the test
       voltage, which moves the calibrated Gm by about 6% at 1σ.
     - high
     - Chopping inside each decision. ΔV is reversed at mid-window. See S1 for
       the change to how the integrator's offset is cancelled.
     - Front-end bench at tt without mismatch, with a 3 mV gate offset on
       side a of the array's replica (a patch on a copy outside CI, schematic,
       revision 7c641db): the balance moved from code 32.74 to 33.62,
       0.87 LSB or about 1.3%, against the 1% asked. Open, on
       signoff/pending under "mismatch runs".
   * - R3
     - With single-unit inverters σ(fc) is 5 to 7% at ss_cold.
     - high
     - Main inverters of 8 units and load inverters of 5 units (3 in the
       first cut), with current and capacitors scaled by the unit count.
     - ``signoff sim benches/design.toml biquad_ac --corner ss_cold
       --samples 30`` on revision 4bd523e: σ(fc/Gm of the replica) 2.35%
       with the array from the schematic (``--schematic``) and 1.74% from the
       extracted array. Printing the operating point showed that the bias
       regulator's offset from vcm explains most of it (correlation 0.84),
       and without that term 1.42% remains. Main inverters of 12 units with
       7-unit loads gave 2.13% (L1 in section 5). The calibrated-cutoff
       record (Calibrated cutoff with mismatch) decides the yield.
   * - R4
     - The passband gain misses ±1 dB at ss_cold with the input common mode
       10 mV off vcm.
     - high
     - The input common mode is specified within ±3 mV of vcm. R3 cuts the
       random term.
     - Channel bench, gain row at vcm − 3 mV, vcm and vcm + 3 mV (worst of
       the three reported). The mismatch run at ss_cold belongs to the
       corners work. Channel bench at tt, ss_cold and ff_hot with four
       mismatch samples each: the gain lies within −0.44 to 0.38 dB
       (schematic).
   * - R5
     - The bias loop crosses over near 1 MHz with Cc = 0.5 pF, and the phase
       margin falls below 55°.
     - medium
     - Cc near 1.7 pF at the pass-device gate.
     - Bench bias_loop at codes 0, 32 and 63, with the filter load alone and
       with the calibration load added. Run at tt, ss_cold and ff_hot with four mismatch samples each: the worst margin is 75.1°, 73.6° and 73.4°, at code 0 with the front end parked (schematic).
   * - R6
     - Flicker noise of single-unit inverters is three times its allowance.
     - medium
     - The R3 scaling cuts it by the root of 8.
     - Noise row of the channel bench. Channel bench at the three corners with four mismatch samples each: at most 46.5 µVrms, at ff_hot (schematic, .noise estimate).
   * - R7
     - Two-cycle integrations at the first bits fall below the comparator
       offset, and an early wrong decision cannot be undone.
     - medium
     - Every decision integrates 2 + 2 chopped cycles, about 12 mV a LSB.
     - Self-checking controller bench around the model (ctrl_bench, model
       parameters at tt) with offsets of −3, 0 and +3 mV and targets either
       side of every bit boundary, in 1/8-code steps across 15 to 17, 31 to
       33 and 47 to 49: 0 failures in 909 searches (revision 70eb9fa). The
       final code is within one LSB of the ideal search in every case. With
       the front end's own 4.2 to 5.4 mV a LSB in the model, a ±3 mV offset
       moved the code by one in 378 of 606 cases, never by two. Fixed, with
       the smaller step per LSB still open under R1.
   * - R8
     - At ss_cold vdd settles exactly at 1.62 V, so a power-good at 1.62 V
       may never assert.
     - medium
     - The bench asserts pg at 1.55 V, and the start-up wait is 26 cycles.
     - Channel bench, supply through 10 Ω with pg at 1.55 V, and the startup
       bench with the 100 µs ramp. Channel bench at ss_cold, supply through 10 Ω: done rises 80.9 µs after pg in every run. Startup bench at ff_hot with the 100 µs ramp: 0 µs, since the rails settle before vdd reaches 1.62 V (schematic, four mismatch samples).
   * - R9
     - At ΔV = 20 mV the calibration sets the large-signal gm, so fc sits
       1 to 2.3% low.
     - medium
     - ΔV = 12 mV, and Cs is centred on the measured residue.
     - fc row without mismatch. Channel bench at tt without mismatch: 99.3 kHz at vcm, at code 32 (schematic). Cs is 10 MIM units, set from the balance codes of 9, 10 and 11 units (25.8, 32.6 and 39.5) in the front-end bench. Without mismatch the fc row gave 92.9 kHz at ss_cold and 96.4 kHz at ff_hot, the worst of the three common-mode cases.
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
     - hd3 row. Channel bench at the three corners with four mismatch
       samples each: at most −50.2 dBc, at ss_cold (schematic).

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
     - Held for the plan and fixed in cal_int. A hand run of the front end at tt with a 3 mV source in series with one integrator input moved the integrated difference at the strobe by 11.1 mV with chopping (of which 3 mV is the offset itself at the output), by 107.5 mV with chop held low, and by 23.0 mV without the cross capacitors of the exchange. The residue is about 2.5 LSB, so the case is still open for the budget. The channel-level run with a shifted device belongs to the corners work.
   * - S2
     - A 2-unit integrator empties Cs with a time constant near 4 µs against
       a 0.5 µs phase, so Cs reads as a conductance near 2 µS and the search
       ends at code 0.
     - high
     - 42 units a side in cal_int. The pass device, dropout and bias loop are
       sized with that load on vddf, and bias_loop runs with it.
     - Held for the plan and fixed. With 42 units a side about 95% of the Cs charge transfers in a φ2 phase at tt, not the 99.5% the plan sought, because each side carries 3.7 pF of its own gate load. bias_loop runs with the front end enabled and its integrators in reset, and the margin there is at least 97.9° at the three corners, four mismatch samples each. The residue of the transfer is one suspect for the open part of R1.
   * - S3
     - For common mode the Gm2 and Gm3 loop is positive feedback, so a 3 mV
       input common-mode error becomes 6 mV at Gm3's input and moves the
       cutoff by about 5%.
     - medium
     - The channel bench measures every filter row at vcm − 3 mV, vcm and
       vcm + 3 mV and reports the worst. The load inverters grew from 2 to 3
       units, which lowers the common-mode loop gain from 0.5 to 0.27.
     - Held for the plan and fixed. The channel bench already reported the worst of the three common-mode cases for fc, gain, noise and HD3. With 2-unit loads the channel bench gave 110.7 kHz at tt and 112.3 kHz at ss_cold, each in one mismatch sample at vcm − 3 mV, so the loads grew to 3 units. At tt without mismatch the three cutoffs are now 100.8, 99.3 and 97.9 kHz (vcm − 3 mV, vcm, vcm + 3 mV), and the fc row is met at every corner and sample run (schematic).
   * - S4
     - Growing only the main inverters to 12 units raises the positive
       common-mode loop gain from 0.5 to 0.9.
     - medium
     - The load inverters scale with the main inverters (at least a quarter
       of the main count), and the netlist generator refuses any count whose
       common-mode loop gain exceeds 0.5.
     - Held for the plan and fixed. tests/test_netlists.py checks that 8/2
       and 12/3 give 0.5 and 12/2 gives 0.9, and that the generator refuses
       12/2 and accepts 12/3. Passes.

4 Review of the first channel
=============================

The first channel was run with the channel bench at the locked corners and
at crossed corners, and four cases were found. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - V1
     - The calibrated cutoff at vcm is systematically low, most at ss and
       1.62 V: 95.4 kHz at ss, 1.62 V, 85 C against 99.3 kHz at tt
       (schematic, nominal, revision 2f313df).
     - medium
     - Two causes were found. The bias loop's systematic offset (−1.3 to
       +3.2 mV over the corners, about 1.4% of cutoff a millivolt) is cut
       by a 1/16 mirror in the error amplifier, with a 20/1 pass device to
       keep the gate in range, and Cs is retrimmed with one small square.
       The incomplete transfer of Cs within φ2 (92.9% at ss, 1.62 V, 85 C)
       is open, because the larger integrators that fix it cost the bias
       loop its phase margin at a crossing. Each attempt is noted in the
       failure notes (Calibrated cutoff over supply).
     - Partly fixed, on signoff/pending as "V1 cutoff offset". Without
       mismatch on revision 343812c, with the replica load on Cs (P1) and the
       supply fixes (P5), the cutoff bench gives at vcm 100.50 kHz at tt,
       96.25 at ss_cold, 101.91 at ff_hot, 100.62 at ss_cold_1v98, 98.28 at
       ss_hot_1v62, 101.16 at ff_hot_1v62, 102.60 at ff_cold_1v98, 98.25 at
       ss_cold_rc_low and 102.13 kHz at ff_hot_rc_high (``signoff sim
       benches/design.toml cutoff`` and ``benches/crossings.toml cutoff``,
       extracted array). The goal is met at two of nine corners. The largest
       term left is the calibration's own supply term at ss and −40 C: code
       49 at 1.62 V against 52 at 1.98 V.
   * - V2
     - The input common mode moves the calibrated cutoff by about 0.9% a
       millivolt at ss_cold.
     - medium
     - Load inverters of 5 units lower the common-mode loop gain from 0.27
       to 0.11 and the gain from the input to Gm3's input from 0.91 to
       0.45. C1 drops from 20 to 19 units for the added gate load. The
       mechanism and the remaining term are in the common-mode note of the
       project (Cutoff against the input common mode).
     - Fixed. ``signoff sim signoff/channel.toml channel --corner ss_cold
       --samples 0`` on revision 4bd523e, extracted array: 96.86, 95.66
       and 94.52 kHz at vcm − 3 mV, vcm and vcm + 3 mV, so 0.41% a
       millivolt (0.87% before). The same at tt gives 99.43, 98.69 and
       98.02 kHz (0.24% a millivolt) and 6.49 µA.
   * - V3
     - Four mismatch samples are not a yield.
     - high
     - ``make mismatch`` runs the calibration and the cutoff at three
       common-mode cases for 30 fixed-seed samples at tt, ss_cold and
       ff_hot. The terms were measured by short runs (Cutoff budget).
       Attempts at the spread: 5-unit loads (V2), main inverters of 12
       units (L1, not merged) and a larger error amplifier (failure notes,
       6.4, not kept).
     - Partly met, on signoff/pending as "mismatch runs". The record
       (Calibrated cutoff with mismatch, revision 774ba65, extracted array)
       gives mean ± 3σ of 93.9 to 106.2 kHz at tt, 89.85 to 104.25 kHz at
       ss_cold and 93.4 to 105.0 kHz at ff_hot. Every one of the 90 samples
       calibrates and lies within 93.6 to 103.5 kHz. The goal of 90 to
       110 kHz at 3σ is missed at ss_cold by 0.15 kHz.
   * - V4
     - At ss_cold vddf stays near 0.07 V for about 10 µs after vdd reaches
       1.62 V, and the start-up row read 15.1 µs against 20 µs.
     - low
     - The startup bench prints the margin between settled rails and the
       end of the controller's 28 µs wait after power-good.
     - Startup bench without mismatch at the three corners and six crossings
       of benches/crossings.toml (revision b8a2515, schematic). The longest
       settling after power-good is 10.6 µs, at ss_cold with the 1 µs
       ramp, a margin of 17.4 µs. With the 100 µs ramp it is 5.5 µs at
       most. After the bias loop change (revision 23a4e2e, nominal, 1 µs
       ramp) the settling after power-good is 9.4 µs at ss_cold and at most
       8.0 µs at the crossings, a margin of at least 18.6 µs.

5 Review of the load resizing
=============================

The change to 5-unit load inverters and a C1 of 19 units was read by a
fresh reviewer, given the specification, the plan and the change with its
measured figures. The review was made by arithmetic on the plan's figures,
the kit's model files and seven operating points of one unit inverter. It
did not read the netlists and ran no mismatch, AC, noise or loop
simulation. Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - σ(fc) of the biquad at ss_cold is 2.34% over 30 samples (2.67% with
       3-unit loads), above the 2.0% at which the plan grows the main
       inverters to 12 units. At 3σ the random line reaches ±7.0% against
       the ±5.9% budgeted.
     - medium
     - Main inverters of 12 units, with C1, C2 and Cs scaled by 1.5 and
       the load inverters grown to keep the common-mode gain near 0.45.
     - Built on a separate line of work and not merged. With 12-unit main
       inverters, 7-unit loads, C1 of 28, C2 of 15 and Cs of 18 units, the
       biquad_ac run at ss_cold (30 samples, extracted array) gave 2.13%,
       against 1.74% for the 8-unit design on the same bench and 2.35% with
       the array from the schematic. The bias regulator's offset, which does
       not shrink with the array, explains most of the spread in both. The
       12-unit design drew 9.2 µA at tt, doubled the CPU time of a channel
       run and calibrated to 92.6 kHz at ss_cold, so the 8-unit design was
       kept and the random term is recorded in Cutoff budget.
   * - L2
     - One C1 unit is about 4.7% of C1, so a one-unit trim for a 2.4% shift
       should leave the cutoff about 2% high.
     - medium
     - A finer step (half-size units, or a small Cs trim element), set on
       the extracted array.
     - Not adopted. The channel bench on the extracted array (revision
       4bd523e, tt, nominal) gives 98.69 kHz at vcm with C1 of 19 units,
       so the trim does not overshoot. The remaining offset belongs to V1.
   * - L3
     - The cutoff budget has no line for the input common mode, ±1.26% at
       ss_cold with 0.42% a millivolt.
     - medium
     - A budget line for it.
     - Done. It stands beside the other terms at ss_cold in Cutoff budget.
   * - L4
     - At ss_cold, 1.62 V, near code 63 during calibration, the pass device
       carries about 9.2 µA, and its dropout may eat the 0.05 V margin.
     - medium
     - Check the dropout at ss_cold and resize the pass device if needed.
     - Checked by hand on the 12-unit variant, which loads the pass device
       most: 16.8 µA at code 63 with the front end on, and vddf held within
       1.3 mV down to vdd = 1.565 V. The merged design carries a pass device
       twice as wide (failure notes, 6.3).
   * - L5
     - The load residue grows with the load size, to about ±0.46 dB of
       gain at 3σ against the ±0.3 dB budgeted.
     - low
     - Check the gain rows at ss_cold and ff_hot.
     - Done. Over the 30 samples a corner of the mismatch record (revision
       774ba65, extracted array) the worst of the three common-mode cases
       of the gain lies within −0.50 to −0.14 dB at tt, −0.54 to +0.39 dB at
       ss_cold and −0.47 to −0.12 dB at ff_hot, against ±1 dB.
   * - L6
     - The replica-shift run (R2) moved the balance by 1.3% against 1%.
       The change does not cause it, because the replica has no load
       inverters.
     - medium
     - Compare the shift with the replica's own gm change in that sample.
     - Not done. On signoff/pending under "mismatch runs" with R2.
   * - L7
     - The output node gains gate load too (about 3.6% of C2), so Q rises
       about 2.5%.
     - low
     - None needed; the peaking is about 0.01 dB.
     - Not run separately. The gain and cutoff rows of the channel bench
       include it.
   * - L8
     - The row grows from 132 to 164 units, so its ends see larger
       gradients.
     - low
     - Two rows if the main inverters grow to 12 units.
     - Not done. The array is one row of 164 units, with the replica at
       the centre.
   * - L9
     - The simulated 6.5 µA at tt is 0.4 µA above the budget's 6.1 µA.
     - low
     - Itemise the difference.
     - Not done. Both are well under the 15 µA limit and the 8 µA stretch
       goal.

6 Review of the built channel and the plan's precision changes
==============================================================

The built channel of revision abc237e was read, and disturbed in
simulation outside the project (supply step and ripple, a signal during
the calibration, a brown-out), and the plan's changes for the precision of
the cutoff, the third-order variant and the drawn blocks were read by a
reader given only the specification and the plan. Every finding was
checked against the netlists and records before it was kept. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - P1
     - Cs carries none of the gate, junction and wire load that C1 holds,
       so the nominal cutoff follows the MIM corner: 95.6 kHz at ss,
       1.62 V, −40 C with MIM low against 98.6 kHz with MIM high (Crossed
       corners).
     - high
     - Cs carries the same share of non-MIM load as C1.
     - Fixed for the MIM term. Each plate of Cs carries 14 unit gates and
       18 unit drains, C1's proportion to its MIM, and Cs is eight units and
       a 19.4 µm square. C1 over Cs holds within 2.1218 to 2.1272 over the
       nine corners, against 2.0608 to 2.1279 with a pure-MIM Cs (node_cap
       bench, revision 0527bcf). On revision 343812c the nominal cutoff is
       98.25 kHz at ss_cold_rc_low and 102.13 kHz at ff_hot_rc_high, each
       within 2.1% of its locked neighbour (ss_cold 96.25, ff_hot 101.91
       kHz). Neither is within 1% of 100 kHz, because of the calibration's
       supply term and the trend from ss to ff, so both stay under "V1
       cutoff offset". A 3 mV source at the error amplifier's input now moves
       the cutoff at ss_cold by +0.57% and −0.62% (codes 50 to 46 and 49 to
       53, revisions 1f06fad and 0527bcf, by hand on patched copies), where
       it moved it 4.1% on revision 98b0b45: the replica's gates take the
       test voltage about the self-biased string inverter's trip point, so
       the search takes the offset up as about four codes.
   * - P2
     - The array's replica sits at the centre of one row of 164 units, so
       a quadratic gradient weighs it at about 12 µm from the centre
       against about 200 µm for the cells.
     - medium
     - A two-dimensional common centroid with the replica's units spread
       over the array.
     - Open, on signoff/pending as "gm_array two-dimensional". The run
       is DRC, LVS and array_gain on the redrawn array.
   * - P3
     - The start-up bench takes its last sample as the final value, so a
       loop that settles to a wrong point, or never leaves zero within the
       run, still reads as settled, and cal_en is tied low although the
       controller raises it two cycles after pg.
     - medium
     - The bench steps cal_en at the second clk edge after pg, times the
       start-up on vddf and vcm about the sample's own operating point,
       and judges the end of the run within 1 mV of rep − vcm and 1% of the
       unit current of that point. Rows of the project's own
       (startup_rep_point, startup_unit_point) judge the operating point
       without mismatch within 1 mV of vcm and 1% of the DAC current. A
       probe unit with its gate and output at vcm measures the unit
       current.
     - The bench is done. With the plain amplifier the point without
       mismatch is +0.05 mV and +0.12% at tt, −1.13 mV and −3.04% at
       ss_cold and +1.05 mV and +2.21% at ff_hot (``signoff sim
       signoff/channel.toml startup --corner C --samples 0``, schematic
       with the extracted array), so both point rows stand on
       signoff/pending at ss_cold and ff_hot. Three self-cascoded
       amplifiers met them and were not kept (item B1, failure notes 10.1
       and 10.2). A reference diode drawn at the unit pfet's width
       (tests/faults/bias_ref_pfet_width.patch) passed the old bench with
       6.53 µs, while the new bench reports a unit current 50.26% below
       the DAC's (nominal, tt, on a copy of revision 236b6b3). It is
       planted against startup_unit_point and stands on the pending list
       while that row fails without it.
   * - P4
     - The cutoff drifts by −10.2% at ss_cold and +6.3% at ff_hot after a
       calibration at 27 C (drift bench), so a part calibrated hot and
       then cooled loses about 16%.
     - medium
     - Re-calibration on request (cal_req, T5), and a reference whose
       slope follows the unit's gm/I.
     - cal_req is built (T5). The drift is set by the unit's gm/I, which
       falls as T to the power −0.62 to −0.65 rather than 1/T (unit_gm_temp,
       revision 99c5146, schematic unit), so the PTAT reference
       overcorrects. The held-code cutoff crosses zero drift with a reference
       exponent of 0.54 to 0.62 (drift_slope at ss_cold and ff_hot, revision
       e1c3a6c, extracted array). Such a reference needs a flat current
       beside the specification's PTAT pin, so it is not built, and a wider
       or narrower unit does not help (Cutoff budget, section 5). The drift
       stays a reported row at both corners, with cal_req as the remedy
       that the datasheet gives.
   * - P5
     - With the code held, the cutoff follows the supply: calibrated at
       1.62 V and measured at 1.98 V it moves +3.03% at tt, +4.34% at
       ss_cold and +2.67% at ff_hot, through the DAC mirror's
       channel-length modulation and the regulator's offset.
     - high
     - Cascoded DAC outputs and more loop gain in the regulator.
     - Partly done. lvt cascodes on the DAC's output groups and input
       diode take the DAC's step over the supply range from 1.41% to 0.03%,
       and a 20/4 pair with a 0.55/20 mirror in the plain five-transistor
       amplifier cut the loop offset's move over the range from 1.39 to
       0.50 mV at ss_cold (supply_point bench, revision bdcdcd0). The
       channel bench now holds the code after its calibration and runs the
       cutoff at vcm at 1.62 and 1.98 V, and the row supply_step of the
       project's configurations reports the larger step. Without mismatch
       it gives −0.364% at tt, +0.989% at ss_cold and −0.785% at ff_hot on
       revision bdcdcd0, against −1.531%, +4.341% and −2.596% on the
       circuits of revision 462dc35 (``signoff sim signoff/channel.toml
       channel --corner C --samples 0``, extracted array). With four
       mismatch samples at ss_cold it reaches 1.447%, so the row stands on
       signoff/pending. The remainder is the regulator's offset, which
       still moves 0.50 to 0.67 mV because the pass gate follows vdd
       (failure note 10.4).
   * - P6
     - The test-voltage string's source and sink in cal_sc are single
       devices with m = 56, which share one mismatch draw.
     - low
     - scripts/cal_netlists.py types out 56 instances of each, so every
       unit takes its own draw.
     - Done. ``signoff sim benches/design.toml cal_frontend --corner tt
       --samples 0`` gives 5.053 mV a LSB and a balance at code 34.985 on
       revision 175e423 and on revision 63c89ad before the change
       (schematic with the extracted array). The string's spread with
       mismatch has not been run on its own.
   * - P7
     - 50 mVpp of supply ripple at 997 kHz during the search moves the
       code by −2 to −3 (−2.9% at tt, −3.4% at ss_cold), and at 100 kHz
       by +1.
     - medium
     - The test voltage and Cs are fed from a node that does not follow
       vdd.
     - Open. The disturb bench and ``make disturbances`` record every case
       in Calibration under disturbances. Single-decision runs by hand put
       the 997 kHz error in the DAC's mirrors at tt and in the regulator's
       rejection near 1 MHz at ss_cold, while the clock generator, the Cs
       switches and their bulks carry under 0.3 mV of ±4.6 mV, so the
       planned move of the switches and test string to a quiet node would
       not remove it. A low-pass on the DAC's supply held tt and ff_hot but
       not ss_cold, and delayed the start-up to 18.7 µs, so it was taken out
       (failure note 14.3).
   * - T1
     - A 30 kHz range made by 0.3 times the current starves the
       integrators on vddf, and the cutoff lands near 20 kHz.
     - high
     - The range switches capacitor banks and never the current.
     - Closed. The banks switch capacitance and the current is the
       channel's. In ``signoff run signoff/channel3.toml`` on a clean clone of revision e403ba1 (schematic, four mismatch samples a corner) the 30 kHz cutoff is 28.6 to 30.8 kHz over
       the three corners (fc3_30, 27 to 33 kHz), and the 100 kHz one 96.5
       to 101.7 kHz.
   * - T2
     - At 0.3 times the current the bias loop starts in about 45 µs, or
       keeps 42° of margin with the tail kept.
     - high
     - As T1.
     - Closed. In the same run the bias loop keeps 77.1° at worst
       (bias_pm3, ff_hot, 30 kHz range), start-up takes 8.9 µs at worst
       (startup3, ss_cold), the bias reaches its tight bands 2.3 µs or more
       before the controller's wait ends (startup3_wait), and done comes
       88.9 µs after pg, at both ranges.
   * - T3
     - At 0.3 times the current HD3 lands near −38 dBc at ss_cold.
     - medium
     - As T1.
     - Closed. In the same run HD3 is −47.8 dBc at worst (hd3_3, ss_cold,
       100 kHz range) and −50.6 dBc at the 30 kHz range.
   * - T4
     - The search has judged c below and c + 1 above the balance, and the
       comparator gives only a sign, so a balance at c + 0.9 still keeps c
       (−1.8%). An extra decision between c and c + 1 removes nothing.
     - medium
     - A rounding decision judges c + 1/2: code c in the first chopped
       half of its window and c + 1 in the second, comp high keeping
       c + 1. It costs 8 cycles, so done comes 89 µs after pg.
     - Done. ctrl_bench on revision 3383c76 (model and RTL): 0 failures of
       1,592,420 checks over 2,232 searches with balances in eighth-code
       steps and offsets of −3, 0 and +3 mV, each expecting the nearest
       code. The front end alone (cal_frontend, revision c2298d2,
       nominal, schematic with the extracted array) integrates 0.415 of
       the step at tt and 0.556 at ss_cold in the controller's order, so
       the window judges within an eighth of a code of c + 1/2. The
       channel at ss_cold (``signoff sim signoff/channel.toml channel
       --corner ss_cold --samples 0``, revision 4278833) reaches code 51
       with done at 88.9 µs. In the reverse order the window integrates
       about two steps, because a code step kicks vcm and vddf by 1 to
       2.6 mV. That kick is open, on signoff/pending as "half-step
       decision".
   * - T5
     - After a re-calibration request, a jump to code 32 with the front end
       switched onto vddf leaves 9% of a step in bit 5's window, because
       at power-up the code sits at 32 for 26 cycles with the front end on
       and bit 5 has no settle time of its own.
     - medium
     - sar_ctrl takes cal_req at a clk edge while done is high, drops
       done, and holds code 32 with cal_en high for the 26-cycle wait
       before the whole search.
     - Done. ``signoff sim signoff/channel.toml recal --corner tt
       --samples 0`` on revision 3383c76 (schematic with the extracted
       array): code 34 at power-up and after the request, done 87.3 µs
       after it. The row recal_step of signoff/channel.toml holds it to
       one code. ctrl_bench covers 140 requests and requests while done is
       low, ctrl_reset covers cal_req through every reset (0 unknown of
       1,260,993 bits), and the flow on revision 4278833 keeps 0.08 ns of
       hold slack at worst and 0 route violations.

7 Review of the self-cascoded error amplifier
=============================================

The self-cascoded error amplifier of failure note 10.1 was read by a fresh
reviewer, given the specification, the plan and the change with its
measured figures, after it was built. The reviewer worked by arithmetic on
the kit's model parameters and the runs on record, and ran the bias_loop
bench nominally at two crossings (``signoff sim benches/crossings.toml
bias_loop --corner ss_cold_rc_low --samples 0`` and the same at
ff_cold_1v98). Its cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B1
     - The specification asks for a plain five-transistor error
       amplifier, and the self-cascoded one has nine devices with its
       tail.
     - high
     - Return to the plain amplifier. A five-transistor amplifier without
       the supply dependence (an NMOS pair with a PMOS mirror from vdd)
       needs low-threshold inputs to leave the tail its headroom at
       ff_hot, where vcm is 0.34 V.
     - Done: the plain amplifier is back. Its offset stands on the pending
       list under the start-up point rows (P3). The NMOS-pair amplifier
       has not been tried.
   * - B2
     - The self-cascoded amplifier lowers the bias loop's margin at code 0
       by 6 to 7° at the locked corners and to 58.1° at ss_cold_rc_low and
       58.6° at ff_cold_1v98, nominal.
     - medium
     - Rerun the crossings with mismatch if the change is kept.
     - Closed with B1, since the change was not kept.
   * - B3
     - The calibration takes up a static loop offset, because the
       calibration replica is judged at the trip point of cal_sc's
       self-biased string, as the cells sit. The offset change of
       +1.06 mV moved the code at ss_cold from 51 to 49 and the cutoff at
       vcm by −0.64%, not the +1.4% a millivolt that the cutoff budget
       gives.
     - medium
     - Remeasure the offset's effect on the calibrated cutoff with a 3 mV
       source at the amplifier's input, restate the budget, and rerun the
       half-step at the codes reached.
     - Open. Not run in this revision.
   * - B4
     - The start-up is timed on vddf and vcm within 10 mV, which allows a
       unit-current error of 25 to 45%. On the 100 µs ramp at ff_hot the
       unit current reaches its 1% band 21.6 to 22.0 µs after 1.62 V. The
       margin to the end of the controller's wait (wait_margin_us) is
       printed and judged nowhere.
     - medium
     - A row on wait_margin_us at every corner and both ramps, and runs at
       the crossings on the 100 µs ramp.
     - In part. The 10 mV bands are those of the start-up bench before,
       and the tight bands are judged at the end of the run and reported
       as t_rep_us and t_unit_us. The row startup_wait of the project's
       configuration now holds wait_margin_us at zero or above at every
       corner and both ramps. The crossings were not run on the 100 µs
       ramp.
   * - B5
     - At ff_hot and code 0 the self-cascoded amplifier's output cascode
       leaves saturation, and its gain falls from about 3,600 to 730.
     - low
     - None needed for the rows.
     - Closed with B1.

8 Review of the third-order variant as built
============================================

The variant as built (cells of revision 67a130e) was read by a fresh
reviewer, given the specification, the plan's section on the variant with
its findings T1 to T3, the netlists and the failure notes, after it was
built. The plan's block table names transmission gates for the banks,
while the built banks use series nfets with gates at vdd and small nfets
that hold the off bank's plates at vcm, and the sign-off bench calibrates
with range30 low and takes the row's range after done. The reviewer worked
by arithmetic on the kit's model files and the runs on record, and ran
filt3_ac at ss_cold with 8 mismatch samples (code 50, 30 kHz range) and
range_step at ff_hot (code 22, nominal). Its cases are listed below, with
what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - W1
     - range30 changes while done is low, in the power-up search or after
       cal_req. A falling range30 kicks vcm by 15.1 mV and vddf by 15.5 mV
       at tt (19.3 and 22.5 mV at ff_hot), for 3.7 to 5.6 µs, which spans
       most of a decision. Code steps of 1 to 2.6 mV already move a
       decision by about 1.5 steps, so a range change can leave the code
       about ten codes off, with no sign of error (an estimate, not a
       run).
     - high
     - Pass the range through sar_ctrl, from a register that changes only
       while done is high, so that a request made during a search takes
       effect when done rises.
     - Open. The datasheet requires range30 to be held while done is low.
       The controller change and a channel3 run with range30 toggled
       during the search have not been made.
   * - W2
     - The passband gain at ss_cold spreads with mismatch: −0.80 to
       +0.06 dB over 8 samples of filt3_ac, mean −0.35 dB and σ 0.26 dB,
       so mean − 3σ is −1.12 dB, because the variant has two gain ratios
       in series.
     - high
     - Centre the gain by cancelling node a's conductance (a stronger
       cross pair in Gm6, or Gm5 slightly larger), and cut the spread
       with larger Gm5 and Gm6 if needed.
     - Open. The row gain3 is met at every corner and both ranges with
       four samples (see the datasheet, section 11). No 30-sample gain
       record has been run.
   * - W3
     - The banks are pure MIM while each node carries 16 to 19% of
       non-MIM load, so the ratio of the cutoffs follows the MIM corner:
       0.2945 at ss_cold to 0.3030 at ff_hot with banks of exactly 7/3 C.
       With the channel's mismatch spread the 30 kHz range would reach
       mean − 3σ near 26.8 kHz at ss_cold.
     - medium
     - Trim each bank about 1% under 7/3 C.
     - Done. Banks of 34 squares and a 19.5 µm trim square: the ratio is
       0.3004 at tt, 0.2966 at ss_cold and 0.3051 at ff_hot (``signoff sim
       benches/design.toml filt3_ac --corner tt,ss_cold,ff_hot --samples 0
       --at range30=0,1`` on revision e403ba1, schematic). No 30-sample
       record of the variant has been run.
   * - W4
     - A range change after done is run only at tt with no input, and its
       differential settling has no figure. At ff_hot the kick on vcm is
       19.3 mV, so the input common mode leaves its ±3 mV window for
       microseconds.
     - medium
     - Reduce the charge that reaches vcm (node-side dummies, or slowed
       switch edges) and state when the output is valid after a range
       change.
     - In part. The datasheet states the kicks and their settling, and
       asks that the output be ignored for 30 µs after a range change,
       five time constants of the 30 kHz cutoff, which is an estimate.
       The kick is not reduced (failure note 11.2), and range_step was
       not run with an input or at ss_cold.
   * - W5
     - The kit's MIM model has no bottom-plate capacitance, and every
       node and bank unit has its bottom plate on the m side. About
       0.2 pF a bank bottom plate and 0.07 pF a node capacitor are
       missing from the loads, and at the 100 kHz range about 0.6 pF of
       bank plates hang on vcm through the hold switches.
     - medium
     - Alternate the units' orientation as cal_sc does, add bottom-plate
       estimates to filt3's wire loads and retrim.
     - Open, for the drawn capacitor array, whose extraction holds the
       bottom plates.
   * - W6
     - The attenuation at twice the cutoff sits at −17.6 to −17.8 dB
       against −18.13 dB, from a Q about 3% low, so mean + 3σ at ss_cold
       reaches −17.20 dB against the limit of −17.13 dB.
     - low
     - Raise Q by about 3% (C2 up and C1 down) and retrim the cutoff.
     - Open. The row order3 is met at every corner and both ranges with
       four samples.
   * - W7
     - The variant's bias-loop, start-up and integrator benches drove the
       banks' switches from ideal sources at the final vdd, and no run
       calibrated with range30 high from the supply ramp.
     - low
     - Drive the switches through the core's kit cells on the bench's vdd,
       and run one calibration with range30 held high.
     - Done. The three benches drive r30 and r30b through buf_2 and inv_1
       on their vdd (revision 24207fc). With range30 high from the ramp
       the variant at tt reaches code 34 and 30.128 kHz, as with range30
       low until done (``signoff sim benches/design.toml
       cutoff3_ramp_range --corner tt --samples 0 --at range30=1`` on
       revision d03b368, schematic).
   * - W8
     - The noise is integrated from 1 Hz while the row reads from 1 kHz
       to the cutoff, which at the 30 kHz range about doubles the flicker
       share.
     - low
     - Integrate from 1 kHz, or say so.
     - Open. The figure stays integrated from 1 Hz for both channels, an
       upper bound on the row's, and the datasheet says so.
   * - W9
     - A chip team choosing between the channel and the variant finds no
       datasheet section for the variant, and its figures come from the
       schematic array while the channel's come from the extracted one.
     - low
     - A datasheet section with both ranges beside the channel, each
       figure with its source, the range rule and the settling time.
     - Done. Datasheet section 11. gm_array3 is not drawn, and stands on
       signoff/pending.

9 Review of the switched filter rail
====================================

The change that switches the filter cells off while cal_en is high was
read by a fresh reviewer, given the specification, the plan and the change
as written before its netlists: the cells' pfet sources on a rail vfilt,
joined to vddf by a pfet switch with its gate on cal_en, and their wells,
the calibration replica and the front end left on vddf. The netlists were
written while the review ran, and its report came as their first runs
started, with a switch of 100 µm. The reviewer worked by arithmetic and
five ngspice runs of the switch and of a behavioural bias loop at tt, ss
and ff. Its cases are listed below, after the fault that led to the
change.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - From cal_en rising to done the channel drew 17.6 µA at tt with the
       controller, the front end running beside the filter, against the
       specification's 15 µA, and no bench measured it.
     - high
     - The filter is switched off during the calibration (failure note
       15.1).
     - Done. Rows idd_cal and idd3_cal, from the channel benches.
   * - G1
     - A switch of 100 µm (50 to 95 Ω over the corners) holds the cells
       0.36 to 0.83 mV below the replica's rail, which lowers the held
       cutoff by 0.6 to 1.0%, a term the cutoff budget does not hold.
     - medium
     - Widen the switch to about 800 µm, or give the replica a matching
       switch.
     - Done. 800 µm leaves −0.18% at tt (cutoff bench, nominal, failure
       note 15.2). The fc rows are met at every corner with mismatch in
       the sign-off run of revision 4da2e67.
   * - G2
     - No bench measures the current during the calibration, and the bias
       loop and start-up benches must show the filter switched off.
     - high
     - A current figure from cal_en rising to done, the bias loop at
       cal_en low and high, and start-up with cal_en's own rise.
     - Done. The channel benches print idd_cal_ua. The bias_loop and
       startup decks already drove cal_en, and the filter's switch now
       follows it.
   * - G3
     - At done the switch closes onto filter nodes near 0 V. A behavioural
       loop dipped vddf by 146 mV and took 17.5 µs to settle the nodes, and
       no figure bounds the time to a valid output.
     - medium
     - State the time to a valid output, or hold done until it.
     - In part. vddf dipped 0.36 V and the output settled to 1% of a
       50 mVpp 10 kHz tone 8.3 µs after done, in a hand run of the
       calibration at tt (nominal, revision 4da2e67), which the datasheet
       states. Not run at the other corners, and no row binds it.
   * - G4
     - The change's text gave the switch's off-state drive as 0.3 to
       0.6 V (0.14 to 0.95 V), took the clkgen and clock-tree savings
       without listing them, and called the held current unchanged.
     - low
     - Correct the text.
     - Done in the failure notes and the datasheet.

