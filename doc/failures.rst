.. ---------------------------------------------------------------------------
.. failures.rst   design failures met in the first cut
.. ---------------------------------------------------------------------------

======================================
Design failures of the first cut
======================================

Each failure met while the first cut was built is noted below with its cause
and its fix. The runs named are schematic runs at the typical corner unless a
corner is given.

1 Bias
======

1.1 Second loop through vcm
   Cause: with the filter and replica inputs tied straight to vcm, 32 unit
   gates sat on the 1 MΩ reference node, and vddf coupled into it. The return
   ratio showed a second, positive loop with +90° of phase.
   Fix: the benches drive the filter inputs from a buffer of vcm through
   1 kΩ, as the driving stage does. The calibration replica is driven by
   cal_sc and never by vcm.

1.2 Loop gain collapse at ff_hot
   Cause: with the error amplifier's pair bulk on its tail, the pass gate
   had to rise to about 1 V, above the amplifier's output range, and the DC
   loop gain fell to 3 at code 0.
   Fix: the pair bulk sits on vdd.

1.3 Start-up over 60 µs
   Cause: the 40 nA reference had to slew the whole DAC gate line down from
   vdd. The replica node also coupled above vcm, so the amplifier first
   turned the pass device off.
   Fix: a start-up kick in idac6. A MIM capacitor from vdd lifts a kick node
   that pulls the gate line down, and a device gated by the DAC output
   drains the node once current flows.

1.4 Slow error-amplifier tail
   Cause: a tail of 320 unit devices loaded the DAC gate line and put the
   start-up at ss_cold at 19.7 µs.
   Fix: one short device with m=59, which needs no matching.

1.5 Phase margin of 41° at code 0
   Cause: with the calibration replica parked while the filter runs, vddf
   carries only the filter's load, and the loop crossed over too close to
   its second pole. A larger Cc (4.5 pF) restored 62° but put the start-up
   at 17.7 µs at tt and 45 µs at ss_cold.
   Fix: a res_high_po zero resistor of about 450 kΩ in series with the
   1.7 pF Cc. The worst margin is now 73.4° over tt, ss_cold and ff_hot
   with four mismatch samples each.

1.6 Start-up timer never started at ss_cold
   Cause: at ss_cold the supply is set to 1.62 V, and the 10 Ω source
   resistance leaves vdd just below it.
   Fix: the startup bench starts its timer on the source voltage ahead of
   the resistance, at the lower of 1.62 V and its final value, less 0.1 mV.

1.7 Start-up row not measured at the 100 µs ramp
   Cause: both rails settle before vdd reaches 1.62 V, so every sample gave
   0 µs, and the sign-off tool saw no mismatch acting on the figure.
   Fix: the bench also prints the final values of vddf and vcm.

2 Calibration front end
=======================

2.1 Replica gates saw the Cs packets
   Cause: with the replica and Cs on one test-voltage node, each Cs packet
   dipped the replica's gates by about 7% on average.
   Fix: two equal resistor strings in series carry one current. The replica
   takes its ΔV from the upper string and Cs from the lower.

2.2 Gate load on vcm
   Cause: a current copy with its gate at vcm put 1 to 3 pF on vcm and
   slowed its settling after a code step to several µs.
   Fix: a self-biased inverter of 56 units drives the strings, with its
   gate at the centre of the upper string.

2.3 Cs short of its charge at the end of φ1
   Cause: with 40 string units and 2 µm switches, Cs settled only to 0.5%.
   Fix: 56 units, 4 µm switches on the Cs path and 2.66 kΩ segments.

2.4 Offset charge kept by the integrators' own capacitance
   Cause: when the two Ci change sides at the chop edge, each inverter keeps
   its own gate-drain capacitance (0.17 pF, 17% of Ci) and the offset
   charge on it. A first cross capacitor of 0.88 pF took away the
   integrator's feedback and left the virtual grounds 15 mV apart.
   Fix: cross capacitors from each virtual ground to the other output, of
   MIM 9 µm by 9 µm.

2.5 Chop overlap
   Cause: an overlap at the chop edge would short the two Ci together.
   Fix: a clkgen instance on chop inside cal_int breaks before it makes.

2.6 Integrators held in reset after done
   Cause: int_rst stays high in HOLD, which would self-bias the integrators
   at 3.4 µA.
   Fix: the reset is gated with cal_en, and the integrator inputs are
   pulled to vss while cal_en is low.

2.7 No non-overlap from kit gates alone
   Cause: the gates gave about 0.1 ns.
   Fix: 51 kΩ of res_high_po into 0.4 pF of MIM in each feedback path.

2.8 Calibrated cutoff below 90 kHz
   Cause: Cs was first set at 9 MIM units from the plan's balance
   Gm = 2·fclk·Cs, but the integrators take only about 95% of each Cs
   packet within a phase. The balance sat near code 25, and the channel
   calibrated to code 24 at tt with a cutoff of 89.5 kHz.
   Fix: Cs of 10 units. The front-end bench put the balance at codes 25.8,
   32.6 and 39.5 for 9, 10 and 11 units, and the channel now calibrates to
   code 32 (99.3 kHz) at tt.

3 Comparator
============

3.1 Regeneration too slow at ss_cold
   Cause: with its inputs at vcm every device sits near threshold at ss,
   −40 °C and 1.62 V, and the first cut (inputs 48/2, latch 8/1) took
   301 ns against 300 ns.
   Fix: inputs of 96/1 (same area, so the same offset) and latch pairs of
   16/0.5 and 8/0.5. It now takes 75 ns there.

4 Channel and benches
=====================

4.1 Controller library not found
   Cause: ngspice lowercases the string of a .param, so the library path
   $ROOT/build/... became $root/build/... and d_cosim failed to load. ngspice
   still exited with 0.
   Fix: the channel bench writes a copy of the controller netlist with the
   project's path written out, and treats "d_cosim failed to load" and
   "Cannot open shared library" in the log as a failed run.

4.2 Cutoff moved by the input common mode
   Cause: with 2-unit load inverters the positive common-mode loop through
   Gm2 and Gm3 doubled a 3 mV input common-mode error at Gm3's input. The
   channel bench gave 110.7 kHz at tt and 112.3 kHz at ss_cold, each in one
   mismatch sample at vcm − 3 mV.
   Fix: 3-unit load inverters, which lower the common-mode loop gain from
   0.5 to 0.27. The same samples now stay within 91.5 to 102.9 kHz.

4.3 Supply current of a metastable latch
   Cause: with strobe high the comparator's SR latch only holds, and an
   operating point can settle at its metastable point, where the logic
   cells draw about 14 µA. The held-code transient started from such a
   point and stayed there at tt, so idd read 18.4 µA. A node-set hint of
   comp at 0 V did not hold it off.
   Fix: the held-code transient starts with comp held low by .ic, as the
   latch holds a decision after the search. idd now reads 5.1 µA at tt.
   The bias_loop deck, which runs from an operating point only, no longer
   prints the total supply current, only the regulator's share.

4.4 Channel run over its CPU budget
   Cause: the calibration transient took about 4.5 CPU-minutes of a
   5.7-minute channel run at tt. The front end was clocked through the
   26-cycle start-up wait, each clock edge cost about 170 time points, the
   10 ns print step also capped the time step, and the run went on 20 µs
   past done.
   Fix: sar_ctrl opens the clock gate at the first reset and keeps cal_en
   high through the wait, the run uses a 100 ns print step, and it stops
   0.7 µs after done. A channel run now takes about 3.9 CPU-minutes at tt,
   with the same code and figures.

4.5 Bench run ended by its time-out
   Cause: with the corner runs and their mismatch samples all started at
   once on 8 cores, each channel run took over the 10 minutes that the
   configuration allowed, and every run was ended.
   Fix: the channel and drift benches allow 25 minutes a run.

4.6 Supply current read under a wrong name
   Cause: the channel bench named the common-mode case at vcm cmp0mv but
   read the supply current under cm0mv, and stopped with a KeyError.
   Fix: one function names the three cases, and both places use it.

4.7 Comparison in the ngspice control language
   Cause: > inside .control is taken as a redirection, so the first search
   of the front-end bench went wrong.
   Fix: the bench uses gt.

4.8 Cutoff still moved by the input common mode at ss_cold
   Cause: with 3-unit load inverters a common-mode error still reached
   Gm3's input at 0.91 times its size, and at −40 C the gm of an inverter
   moves off vcm because the NMOS and PMOS slope factors differ. The
   calibrated cutoff moved 0.87% a millivolt at ss_cold.
   Fix: 5-unit load inverters (gain to Gm3's input 0.45) and C1 one unit
   smaller for their gate load. The cutoff now moves 0.41% a millivolt at
   ss_cold (channel bench, nominal, extracted array, revision 4bd523e).

4.9 Cutoff bench without the array
   Cause: the cutoff bench of the design configuration was written before
   the array was drawn, and its cell list left out gm_array, so ngspice
   stopped with an unknown subcircuit gm_array.
   Fix: gm_array in the cell list, and a test that every bench running the
   channel script lists it.

5 Array layout
==============

5.1 Latch-up rule in Magic's full rules
   Cause: a well tap on the vddf rail alone left the far end of each pfet
   20.8 µm from a tap, past the 15 µm that rule LU.3 allows. Magic flagged
   all 264 devices.
   Fix: an L-shaped well tap beside each pfet, which widened the unit pitch
   from 2.4 to 2.7 µm.

5.2 Array bench at −114 dB
   Cause: the array deck had no supply source, so every node sat at 0 V.
   Fix: the deck drives vdd from {vdd}.

5.3 Load groups off the centroid
   Cause: with three load units, simple halving put a load group up to 17.8
   unit pitches (48 µm) off the array's centroid.
   Fix: the leftover diode and cross-coupled units are mirrored against each
   other next to the replica, which brings every group within 5.2 pitches.
   An even count centres every group.

6 Calibrated cutoff over supply
===============================

6.1 Cs packet left on Cs at the end of φ2
   Cause: the 42-unit integrators settle each φ2 packet of Cs with a time
   constant of 166 ns at tt and 190 ns at ss, 1.62 V, 85 C. Only 92.9% of
   the packet reached the integrator there, against about 96% at tt, so Cs
   read small and the search set Gm about 3% low (front-end bench, nominal).
   Fixes tried and not kept: integrators of 84 units a side with 8 µm φ2
   switches and Cs retrimmed. The transfer rose to 98.7 to 99.1% and five of
   nine corners came within 1% of 100 kHz, but the parked integrator units
   on vddf lowered the bias loop's phase margin to 51.8° at ss, 1.62 V,
   −40 C with res and cap low, below the 55° limit, and raised the supply
   current during calibration at tt from 14.9 to 18.7 µA. Longer test-voltage
   strings (ΔV up by half) raised the step a LSB but moved ss, 1.62 V, 85 C
   a further 1% low.

6.2 Systematic offset of the bias loop
   Cause: the pass gate moves from 0.40 V at ss_cold to 0.93 V at ff_hot,
   and the error amplifier's 4/4 mirror turned that drain swing into a loop
   offset (replica output against vcm) of −1.3 mV at ss_cold, +1.2 mV at tt
   and +3.2 mV at ff_hot. Half of it lies between vcm, at which the
   calibration replica is judged, and the filter cells' trip point. A 3 mV
   offset placed at the amplifier's input moved the calibrated cutoff at
   ss_cold from 95.66 to 99.62 kHz, so about 1.4% a millivolt.
   Fix: a 1/16 mirror at the same area (offset −1.1, +0.1 and +1.1 mV).

6.3 Pass gate out of range with the long mirror
   Cause: the 1/16 mirror needs more gate voltage, so it could not pull the
   pass gate down to the 0.40 V that the 10/1 pass device needs at ss_cold.
   In one of 30 mismatch samples at ss_cold (sample 15) the regulator left
   regulation at code 63 with the calibration running, and the bias loop
   bench read a phase margin of −180°.
   Fix: a 20/1 pass device, whose gate sits near 0.44 V at ss_cold and
   1.0 V at ff_hot. 15 samples at ss_cold and at ff_hot keep at least 72.5°
   and 68.7°.

6.4 Phase margin lost with a larger error amplifier
   Cause: to cut the bias loop's random offset (σ 2.5 mV at ss_cold), the
   error amplifier's pair grew to 40/4 and its mirror to 2/20, with the
   replica and its load at four units each. The phase margin fell to 50.6°
   at ss, 1.62 V, −40 C with res and cap low and 51.6° at ff, 1.98 V,
   −40 C, against 55°. Whether the higher amplifier gain or the larger
   gate load cost the margin was not separated.
   Fix: not kept. The random offset stays the largest term of the cutoff
   budget.

6.5 Cutoff at 82 kHz with 12-unit main inverters
   Cause: with the main inverters at 12 units and Cs scaled to 15 units,
   the 42-unit integrators took a smaller share of the larger Cs packet, so
   the balance moved to code 21 to 22 at tt and the cutoff to 82.1 kHz. At
   ss_cold the nominal cutoff fell to 92.6 kHz.
   Fix: on that variant, Cs of 18 units and C1 of 28 units (100.5 kHz at
   tt). The variant was not merged (design review, item L1).

6.6 Front-end bench without a balance
   Cause: the cal_frontend bench measures the code its own search ends on
   and the code above. At tt and at ss, 1.62 V, −40 C with res and cap low
   (revision 23a4e2e) the search ended one code above the balance, with
   −0.07 and −1.74 mV at the code reached, so the bench found no sign change.
   Fix: the bench also runs the code below the search's end and takes the
   balance from whichever neighbours change sign. On revision 5c17ca4 it
   gives 34.99 at tt and 33.41 at ss, 1.62 V, −40 C with res and cap low,
   each with the search one code high (search_high = 1).

7 Model and controller flow
===========================

7.1 Replica gm compressed by the array bench
   Cause: the first block run of the model held every node of the array at
   vcm, so the 164 unit inverters, each with its input and output on vcm,
   pinned vcm against the reference diode. vcm moved 17 mV instead of about
   37 mV from code 0 to 63, and the replica's gm followed the current as
   its 0.37th power, which no inversion level explains.
   Fix: the array's inputs are driven from a buffer of vcm and its filter
   nodes are left at their own levels. The two-port run holds them at the
   levels read from that run, so its sources carry no DC current.

7.2 Temperature not changed inside one deck
   Cause: ``option temp`` in the control section, followed by reset, left
   the replica runs at the header's temperature, so the three temperature
   points were equal.
   Fix: one deck a temperature, with the header's .temp line replaced.

7.3 No clock-gating check inferred at the latch gate
   Cause: OpenSTA infers a gating check only where the gated clock reaches
   a register, and phi_clk leaves the block first, so none was found.
   A data check written on its default edge then gave −500.6 ns.
   Fix: explicit data checks on the AND gate, traced back from the phi_clk
   port, with a multicycle path of 1 for setup and −1 for hold written
   through the gate pin.

7.4 Synthesis aimed at 1 ns
   Cause: the flow reads a bare SDC period as picoseconds when it sets the
   synthesis target.
   Fix: ABC_CLOCK_PERIOD_IN_PS is set in flow/sar_ctrl/config.mk.

7.5 Scratch files in the flow's installation
   Cause: ``make -C $FLOW_HOME`` runs OpenROAD from the installation's
   folder, where the final report writes a scratch file.
   Fix: the bench runs ``make -f $FLOW_HOME/Makefile`` from its own run
   folder.

7.6 Model and its parameters out of step
   Cause: the model gained the packet share as a required parameter one
   commit before model/params_tt.txt was renewed, so in between the
   controller's bench stopped on the model's message that the value was
   missing.
   Fix: model/params_tt.txt renewed with ``make model-params``. The model
   refuses a file with a missing, unknown or repeated name, so such a gap
   stops the bench rather than running on a zero.

7.7 Unpacked array parameters in Icarus
   Cause: Icarus 13 refuses unpacked array localparams ("sorry: unpacked
   array parameters are not supported yet").
   Fix: the model keeps its parameter names in a plain string array, and
   the reset test uses case functions.

7.8 Front end short of 9 mV a LSB with a smaller Ci
   Cause: the model bench's front-end run puts the integrating capacitance
   near 2 pF against the 0.98 pF of one Ci, so the integrators' virtual
   grounds give way under Cs and their own gate load. Two smaller Ci were
   tried at tt with the cal_frontend bench on copies of revision dfd9b6f
   (schematic, extracted array): a 16 µm square gave 6.41 mV a LSB with the
   balance moved from code 34.99 to 27.19, and an 11 µm square gave 7.30 mV
   with the balance at 18.32. A smaller Ci takes a smaller share of each Cs
   packet, so the balance and the calibrated cutoff move with it, and the
   step per LSB still stays below 9 mV.
   Fix: not kept. Ci stays a 22 µm square, and the 9 mV asked needs more
   gain at the virtual grounds than a unit-inverter integrator gives.

7.9 Model calibrated about 6% high
   Cause: the first model took the front end as ideal, so its balance
   k·Cs·ΔVcs = gm·ΔVrep·T fell at code 38 at tt (105.9 kHz) and 58 at
   ss_cold (106.3 kHz), while the channel on the transistors reaches codes
   34 and 51. The integrators take only 93 to 97% of each Cs packet.
   Fix: the model bench runs one chopped decision of the transistor front
   end at three codes and takes the packet share and the integrating
   capacitance from it. The model then reaches codes 34, 51 and 22.

7.10 Record sweep without its own calibration point
   Cause: the record's temperature sweep ran from −40 C in 5 C steps, so it
   never held 27 C, and the script that relates each point to 27 C stopped
   with a missing key. A first version of the calibration testbench also
   printed a cutoff before power-good, when the controller's code was still
   unknown.
   Fix: the sweep prints 27 C first, and the figure before power-good was
   removed.

7.11 Setup slack of zero at the clock gate's latch
   Cause: cal_req was first given half the clock period as its input
   budget. It reaches the clock gate's negative latch through the next
   phase, so it arrived after the latch had opened, and the timing report
   gave the latch's borrowed time as a setup slack of 0.0 ns at the slow
   and fast corners (``signoff sim signoff/channel.toml ctrl_flow`` on
   revision 3383c76, routed layout).
   Fix: cal_req gets the 40% budget of comp. The latch check then keeps
   97.6 ns at the slow corner, and the worst setup path is again the pg
   path at 9.98 ns (the same run on revision 4278833).

8 Calibration integrators
=========================

8.1 Integrator loop that no bench could open
   Cause: the 42 units of each integrator took their gates from the
   summing node inside cal_int, so the whole loop, through Ci, the cross
   capacitors and the Ci exchange, lay inside one subcircuit. No loop-gain
   run existed, and the integrators' stability rested on transients that
   settled.
   Fix: cal_int brings the unit gates out as amp_p and amp_m, which
   aaf_core and every bench tie to sum_p and sum_m. The integrator bench
   opens the loop between the two by double injection, since a single
   break would take the gate load off the summing node.

8.2 Phase margin refused below the leak corner
   Cause: with the reset open, the replica's output conductance and the
   switches' leakage at the summing node give the return ratio a zero at
   DC. At tt it stays below 1 up to 100 to 130 Hz, with about 70° of lead
   (integrator bench, nominal, revision 58add62), and the bias loop's phase
   margin requires a gain above 1 at the lowest frequency.
   Fix: a separate phase margin for such loops unwraps the phase from the
   peak of the gain and judges every crossing of 1 in either direction.
   On revision b16b5ef, with four mismatch samples a corner, the rising
   crossings give 106° at worst and the falling ones 93.0° (common mode,
   code 63, ss_cold), from ``signoff sim signoff/channel.toml integrator
   --corner ss_cold --samples 4`` (schematic with the extracted array).

8.3 One mismatch draw for the test-voltage string
   Cause: the string's source and sink in cal_sc were single devices with
   m = 56, and ngspice draws the mismatch of such a device once, so the
   string's spread was that of one unit rather than of 56.
   Fix: scripts/cal_netlists.py types out 56 instances of each.

9 Start-up bench and half-step decision
=======================================

9.1 Start-up judged against its own last sample
   Cause: the startup bench took the last sample of vddf and vcm as their
   final values and held cal_en low, so a loop that settled to a wrong
   point still read as settled. With the reference diode drawn at the unit
   pfet's 20 µm width, the bench before revision 236b6b3 read 6.53 µs at tt
   while a unit at vcm carried half the DAC current.
   Fix: the bench judges rep − vcm within 1 mV and the unit current of a
   probe inverter within 1% of the DAC current, both against operating
   points taken in the same run. cal_en rises at the second clock edge
   after pg, as the controller raises it.

9.2 Loop offsets of a mismatch sample outside the bands
   Cause: in the four mismatch samples at tt the loop settles with rep − vcm
   between −2.17 and +1.90 mV and a probe unit carrying up to 16.8% more
   than the DAC current, from the amplifier's and the units' own mismatch.
   Bands about the nominal target failed three of the four samples however
   quickly they settled.
   Fix: the settling bands lie about the operating point of the sample
   itself, and the operating point without mismatch (mismatch_factor 0 in
   the same deck) is judged against the target.

9.3 Clock edge counted twice
   Cause: the search for the next clk edge began in the sample interval
   that held the edge just found, so the first edge after pg was also taken
   as the second. A test record with cal_en one cycle early passed.
   Fix: the search resumes half a clock period after the previous edge.

9.4 Start-up row missed at ss_cold and ff_hot
   Cause: without mismatch the loop settled at rep − vcm of −1.13 mV with
   the unit current 3.04% below the DAC's at ss_cold, and +1.05 mV and
   +2.21% at ff_hot, the error amplifier's systematic offset. The bench of
   revision 4d3fc8c also timed the start-up on the 1 mV and 1% bands, which
   the unit current reaches only 21.7 µs after 1.62 V at ff_hot on the
   100 µs ramp, because it follows the supply until the ramp ends 18.2 µs
   later.
   Fix: the start-up is timed on vddf and vcm within 10 mV of the sample's
   own operating point, the bands of the bench before, and the end of the
   run is judged within the 1 mV and 1% bands of that point. The operating
   point without mismatch is judged against the loop's target by two rows
   of the project's own, startup_rep_point and startup_unit_point, which
   stand on the pending list at ss_cold and ff_hot. Three attempts at the
   amplifier are in note 10, and none was kept.

9.5 Half-step decision disturbed by the code step
   Cause: a step of one code at the chop edge lifts vcm and vddf by 1 to
   2.6 mV in either direction (a hand run of the front-end deck at ss_cold,
   codes 51 and 52), and neither has recovered 2 µs later, so the
   second half does not integrate the new code. The effective fraction of a
   step is 0.415 with c then c + 1 and 2.227 with c + 1 then c at tt, and
   0.556 and 1.967 at ss_cold.
   Fix: the controller runs c in the first half and c + 1 in the second,
   the order that lands within an eighth of a code of the half step at
   both corners. The kick itself is not traced to its cause and stays on
   the pending list.

10 Bias loop offset
===================

10.1 Systematic offset of the error amplifier
   Cause: the pass gate sits 0.24 V below the mirror diode at ss_cold and
   0.36 V above it at ff_hot. The 20/2 pair and the 1/16 mirror have drain
   conductances of 1.2 and 3.5 nS at ss_cold and 7.0 and 4.2 nS at ff_hot,
   so the amplifier's gain was only about 250. Without mismatch the loop
   settled at rep − vcm of −1.13 mV with the unit current 3.04% below the
   DAC's at ss_cold, and at +1.05 mV and +2.21% at ff_hot (note 9.4).
   Attempt: every device of the pair and the mirror self-cascoded. The pair
   cascodes were 50/0.5 and the mirror cascodes 10/2, with the 20/2 pair and
   the 1/16 mirror kept below them for matching. Without mismatch the
   startup bench now gives rep − vcm of −0.071, +0.003 and +0.067 mV and a
   unit current −0.193, +0.006 and +0.140% off the DAC's at ss_cold, tt and
   ff_hot, and −0.039 and +0.042 mV at tt with the supply at 1.62 and
   1.98 V. The bias loop margin is 65.6° at worst with four mismatch
   samples (ff_hot, code 0), against 72.9° before. A 20/4 mirror cascode
   cut the offset at ff_hot from 0.085 to 0.059 mV (bias_loop bench) but
   lowered the margin at ff_hot, code 0 to 60.8°, and was not kept. The
   offset moves the calibration at ss_cold to code 49 and 97.92 kHz at vcm
   (code 51 and 98.55 kHz before). Runs: ``signoff sim
   signoff/channel.toml startup``, ``bias_loop`` and ``channel`` with
   ``--samples 0`` or ``--samples 4`` at each corner, revision 0972a17,
   schematic with the extracted array.
   Fix: not kept. The specification asks for a plain five-transistor error
   amplifier, and the self-cascoded one has nine devices with its tail
   (design review, item B1). It also cost the loop 6 to 7° of margin at
   every corner and left 58° at two crossings (B2). The plain amplifier is
   back, and its offset stands on the pending list under the start-up point
   rows.

10.2 Start-up held off by cascode gates on vcm
   Cause: a first cut gave both pair cascodes their gate on vcm. While rep
   starts far below vcm, the tail follows rep down and the cascode on the
   rep side is cut off, so the mirror gets no current and cannot pull the
   pass gate down. vddf stayed near 0 V until 12 µs, and the start-up took
   26.4 µs at ss_cold (startup bench, nominal, on a working copy of the
   cell).
   Fix: each cascode took the gate of its own pair device, in the attempt
   of note 10.1 that was not kept. Timed on the
   1 mV and 1% bands of the bench of revision 0972a17, the start-up then
   takes at most 17.26 µs at ss_cold and 14.84 µs at tt with four samples
   and the 1 µs ramp.

10.3 Unit current behind a slow supply ramp at ff_hot
   Cause: on the 100 µs ramp the supply goes on rising at 20 mV/µs for
   18.2 µs after it passes 1.62 V, and during the ramp the unit current
   runs 2.4 to 2.6% above its final share with rep − vcm about 0.4 mV high
   (startup bench, four samples, revision 0972a17). The lag is most likely
   the current that the amplifier must supply to the capacitance between
   the pass gate and vss as the gate follows vdd, so it rests on the
   pair's gm and not on its gain. With the zero resistor's body on vdd the
   lag fell from 0.52 to 0.40 mV (nominal, on a working copy), and that
   change was not kept.
   Fix: none. The unit current reaches its 1% band 21.6 to 22.0 µs after
   1.62 V with the attempt of note 10.1, which the bench reports as
   t_unit_us, while vddf and vcm are inside their start-up bands before the
   supply reaches 1.62 V.

10.4 Held cutoff following the supply
   Cause: with the code held, the cutoff followed vdd by +4.34% from 1.62
   to 1.98 V at ss_cold and −2.60% the other way at ff_hot (channel bench
   with the supply-step runs, circuits of revision 462dc35, nominal,
   extracted array). The DAC's units had their drains at vdd − 0.41 V, so
   their channel-length modulation lifted the DAC current by 1.41% over the
   range. The pass gate follows vdd by 0.36 V, and the amplifier's gain of
   about 290 turned that into a loop offset that moved by 1.27 mV at tt.
   Fix: lvt cascodes with their gates on the mirror's gate line, on every
   output group and on the input diode, each at half its group's W/L, take
   the DAC's step to 0.03%. In the amplifier the pair went from 20/2 to
   20/4 and the mirror from 1/16 to 0.55/20, which about doubles the gain
   within five devices. Longer pfets at this width fall in model bins with
   five to seven times the drain conductance, and a 0.42 µm nfet at
   L = 20 µm stops ngspice at ss_cold on a negative channel-length
   modulation term. The bias loop gave up about 7° of margin (64.6° at
   worst, ff_hot, four samples), and the amplifier's tail source keeps
   43 mV at ss_cold, 1.62 V, code 63 (revision bdcdcd0).

10.5 Bias loop bench on a dead operating point
   Cause: in the sign-off run of .ci/run on a clean clone of revision
   4c115ba, the variant's bias loop bench at ss_cold, 30 kHz range, sample 1
   failed its case at code 32 with cal_en high: every DC stepping method
   failed, ngspice fell back on its transient operating point, and that
   settled the broken loop with a loop gain near zero, so the phase margin
   could not be read. The same deck run alone converged by gmin stepping,
   so the fallback depends on the solver's path, and the larger amplifier
   of note 10.4 left less room for it.
   Fix: the bench gives the solver a guess on the regulated side (vddf
   1.2 V, vcm 0.42 V). That sample then reads 72.96°, and the channel's
   twelve samples read 61.69 to 67.87° as before (``signoff sim
   signoff/channel.toml bias_loop --corner tt,ss_cold,ff_hot --samples 4``,
   and bias_loop3 of signoff/channel3.toml at both ranges).

11 Third-order variant
======================

11.1 30 kHz cutoff lowered by the bank switches
   Cause: with series switches of 2 µm the on-resistance and the bank made
   a zero near 4.7 MHz at tt, far above the 300 kHz asked of it, and yet
   the 30 kHz cutoff read 36.16 kHz at code 49 against 36.50 kHz with the
   switches replaced by 1 Ω resistors (filt3_ac at tt, nominal,
   schematic, working copies before revision fd944f3). The resistance
   adds a loss that grows with the square of frequency, so the cutoff
   falls by about the ratio of the cutoff to the zero, not by the zero's
   phase alone.
   Fix: series switches of 10 µm. The zero is then 25.5 MHz at tt and
   12.9 MHz at ss_cold, and the off-state junctions still add only about
   4 fF to a node of 12.3 pF.

11.2 Range change kicks vcm
   Cause: when range30 falls, the gate charge of the six series switches
   lands on the nodes and, through the plates and the hold switches, on
   vcm. vcm falls 15.1 mV within 2 ns, and the bias loop carries it to
   vddf (15.5 mV) and the output common mode (6.8 mV), which settle
   within 1 mV in 3.0, 5.5 and 4.3 µs (range_step at tt, nominal,
   revision 67a130e). Half-size dummies on the plates, gated by r30b,
   raised the vcm kick to 21.4 mV, because most of the series switch's
   channel charge leaves by the node side and the plate-side dummies
   overcompensate. Hold switches of 0.42 µm in place of 1 µm raised it
   to 17.8 mV. Neither change was kept.
   Fix: none yet. Dummies on the node side, or series switches sized
   between the zero and the kick, are still to be tried.

12 Model of the third-order variant
===================================

12.1 Range refused as 1.0
   Cause: the first run of the variant's model bench stopped before any
   simulation, because ``signoff sim ... --at range30=1`` hands the value
   to a command bench as SIGNOFF_RANGE30 = 1.0, and the bench took only
   the strings 0 and 1.
   Fix: the bench reads the value as a number and takes exactly 0 or 1,
   so 1.0 is read as 1 and a value such as 0.5, high or an empty string
   still stops the run.

13 Benches of the variant
=========================

13.1 KLU for every analysis
   Cause: with KLU as the configurations' solver, which takes about a
   fifth off the calibration transient (152 against 183 s of one thread at
   tt, same code), the channel bench stopped at its first noise run,
   because ngspice 45 has no noise analysis with KLU, and the variant's
   integrator bench, 48 AC sweeps, took 6.4 minutes against 1.2 with the
   default solver (tt, nominal, schematic).
   In a sign-off run of revision d03b368, which took KLU for every
   analysis and was stopped after its channel3 bench, one AC run gave 105.52 kHz where the default solver
   gives 96.61 kHz for the same sample and code (ss_cold, sample 1, input
   common mode vcm − 3 mV).
   Fix: only the transients take KLU (the calibration and the tone of the
   channel bench, and the start-up bench, 64 against 84 s at tt on the
   100 µs ramp), and every AC and noise run keeps the default solver.

13.2 Filter chosen by .if in the shared decks
   Cause: the first shared bias-loop deck picked the biquad or filt3 with
   ``.if (filter_order == 3)``. With the kit's model files included,
   ngspice then reported the kit's own parameters (rrdl, cp1f and more) as
   undefined and stopped, and a filter subcircuit supplied by the
   configuration was refused by the sign-off tool, which must see every
   cell instantiated in the deck.
   Fix: each bench's body is one shared file (bias_loop_common.spice,
   startup_common.spice, integrator_common.spice), and two short decks
   instantiate the channel's or the variant's filter and include it.

13.3 30 kHz noise band past the sweep
   Cause: a decade sweep stops on its last point below the stop, so the
   noise sweep to 30 kHz ended at 29.85 kHz and the integration from 1 Hz
   to 30 kHz was refused.
   Fix: the sweep runs one and a half points past the band's end.

13.4 Calibration not shared between the ranges
   Cause: the two ranges' calibration decks differed only in the corner
   header's title line and range30 parameter, which the sign-off tool
   writes for each row, so each range ran its own calibration.
   Fix: the calibration deck leaves out range30's parameter and its mention
   in the title, since the calibration holds range30 low.

14 Precision of the cutoff
==========================

14.1 Cs trim kept from the floor search
   Cause: with the replica load on Cs and a trim that kept C1 over Cs at
   2.096, the rounded search reached code 35 and 101.69 kHz at tt, and seven
   corners averaged 100.97 kHz (revision 1f06fad). The old trim had made up
   for a search that kept the code half a step low.
   Fix: Cs of eight units and a 19.4 µm square (C1 over Cs 2.125), giving
   code 34 and 100.34 kHz at tt (revision 0527bcf).

14.2 Model's Cs without the plate load
   Cause: the model counted Cs as its MIM squares, 11% below the loaded Cs,
   so the model's parameter run at tt found no balance between codes 18 and
   30 (revision 0527bcf).
   Fix: the front-end block run measures the whole Cs with its plates held
   at vcm, and the model's trim term carries the plate load (model_fc
   0.008% and model3_fc 0.159% at tt, revision 1a7cb10).

14.3 Supply ripple near the clock frequency
   Cause: 50 mVpp at 997 kHz beats with the 1 MHz clock at 3 kHz, so within
   a decision it acts as an error fixed by its phase. Single-decision runs
   by hand at the balance code (25 mV of ripple at two phases, revision
   4494560, not kept as benches), with one block at a time on a clean
   supply, put it in the DAC's mirrors at
   tt and in bias_reg's rejection near 1 MHz at ss_cold. The clock
   generator, the Cs switches and their bulks, the integrators and the
   comparator each carry under 0.3 mV of the ±4.6 mV error at tt.
   Fix tried: a 196 kΩ, 9.8 pF low-pass on the DAC's supply (revision
   4494560). It held tt and ff_hot at the clean code, but left ss_cold at −3
   codes and held the bias start-up at ss_cold off to 18.7 µs, because the
   start-up kick draws the DAC's supply down through the resistor. It was
   taken out (revision c375a2a), and the finding stays open.

15 Supply current during calibration
====================================

15.1 Front end beside the filter
   Cause: while cal_en was high, the 84 units of cal_int, the 56-unit
   test-voltage strings of cal_sc and the calibration replica drew from
   vddf beside the filter cells, and clkgen charged two 0.4 pF delay
   capacitors at 1 MHz. From cal_en rising to done the analog core drew
   15.03 µA at tt (code 36, cutoff bench, nominal, extracted array,
   revision 217ca08), and the channel 17.63 µA with the controller's
   2.60 µA, against 15 µA. No bench measured the calibration, because the
   supply row was read with the code held.
   Fix: the channel bench reports the mean from cal_en rising to done
   (idd_cal). clkgen's capacitors became 60 fF with 0.36 MΩ, for the same
   gap (14.10 µA core), and the controller's clock tree takes clkbuf_1
   (1.83 µA). The filter cells sit on a rail, vfilt, that a pfet switch
   opens while cal_en is high, which gives 7.96 µA core and 9.79 µA with
   the controller at tt (revision 4da2e67). The front end could not shrink
   instead, because Cs must settle to 0.2% in φ1 and the packet transfer
   is already near 96% with 42 units a side.

15.2 Cutoff lowered by the rail switch
   Cause: a switch of 100 µm held the cells 0.4 to 0.8 mV below the
   replica's rail over the corners, so the held cutoff fell 0.74% at tt
   (99.76 against 100.50 kHz at vcm, code 36, cutoff bench, nominal).
   Fix: 800 µm in 32 pfets of 25 µm, which leaves −0.18% at tt
   (100.32 kHz).

15.3 Unit point moved at ff_hot
   Cause: with the filter switched off while cal_en is high, the regulator
   carries the front end alone through the start-up wait. Without mismatch
   the replica's offset moved from +0.39 to +0.52 mV at ff_hot and from
   −0.49 to −0.43 mV at ss_cold, so the unit current at vcm sits 1.087%
   above the DAC's at ff_hot against the design's own 1% row (+0.825%
   before), and 1.168% below it at ss_cold (−1.332% before), where the row
   was already missed (startup bench, revisions 217ca08 and 4da2e67).
   Fix: none. The row stays on signoff/pending with failure notes 10.1 and
   10.4. The cutoff rows hold at every corner with mismatch in the same
   sign-off run.

15.4 Rounding window moved with the filter off
   Cause: with the filter switched off during the calibration, the rounding
   decision in the controller's order integrates 0.869 of a code step at tt
   and 0.494 at ff_hot, against 0.415 at tt and 0.556 at ss_cold with the
   filter running (cal_frontend bench, nominal, revisions 4da2e67 and
   c2298d2), so at tt the search keeps code c up to about c + 0.87. The
   code step's kick on vcm and vddf, which the filter cells' load damped
   before, is the suspect, and it is not traced further.
   Fix: none yet. The cutoff rows hold at every corner with mismatch in the
   sign-off run of revision 4da2e67, and the half-step row stays on
   signoff/pending.

15.5 Variant's supply step past 1% in one sample
   Cause: in the sign-off run of revision 4da2e67 the variant's mismatch
   sample 3 at ss_cold reached code 44, two below the 46 it reached before
   the rail switch (revision 217ca08), and at that code the held cutoff
   moves +1.053% from 1.62 to 1.98 V at the 30 kHz range against 1%
   (+0.997% before). The 30 kHz range adds about 0.2% through the bank
   switches' gate drive from vdd (+0.833% at the 100 kHz range in the same
   sample), and the rest is the regulator's offset (failure note 10.4).
   Fix: none yet. The row stands on signoff/pending.
