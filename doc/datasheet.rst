.. ---------------------------------------------------------------------------
.. datasheet.rst   self-tuning 100 kHz anti-alias channel for SKY130
.. ---------------------------------------------------------------------------

==================================================
chukar-tune self-tuning anti-alias channel
==================================================

1 Description
=============

The channel is a fully differential second-order Butterworth gm-C low-pass
filter with a cutoff of 100 kHz, for SKY130. Its four transconductors are
Nauta cells of unit inverters in weak to moderate inversion, supplied from a
regulated rail (vddf). A constant-gm loop sets that rail so that every unit
inverter with its input at vcm carries the unit current of a 6-bit DAC,
which scales a PTAT reference. At power-up a successive-approximation
controller searches the DAC code until a replica transconductor's current
balances a switched capacitor Cs clocked at 1 MHz, so the calibrated cutoff
rests on the ratio of Cs to C1 and on the clock. The comparison is made in
two chopped integrators of unit inverters and judged by a StrongARM
comparator. The search rounds to the nearest code. While the calibration
runs, the filter's transconductors are switched off at their supply rail,
so the front end's current takes the place of theirs. After the search the
code is held, done is asserted, the calibration clock and front end are
switched off and the filter is switched on again, until a request on
cal_req runs the calibration again.

The channel consists of the analog core aaf_core (SPICE subcircuits under
cells/) and the controller sar_ctrl (synthesisable SystemVerilog,
rtl/sar_ctrl.sv). Its blocks are shown below.

::

   iptat ─► idac6 ──Iu──► bias_reg ──vddf──► biquad (gm_array, C1, C2) ─► outp, outm
              ▲             │  vcm ──────────►   ▲  inp, inm                  vcm ─►
              │ code[5:0]   │                    │ replica pair
              │             │            cal_sc (ΔV, Cs, chopper) ◄── φ1, φ2 ◄── clkgen ◄── phi_clk
        ┌─────┴────┐  comp  ┌───────────┐  ┌────┴────┐
        │ sar_ctrl │ ◄──────┤ strongarm │◄─┤ cal_int │
        └──────────┘        └───────────┘  └─────────┘
     clk, pg, cal_req ►   done, cal_en, phi_clk, int_rst, chop, strobe ►

Every figure in this datasheet is marked with its source: the schematic,
the extracted layout or the real-number model. In the channel's runs the
transconductor array (gm_array) is simulated from its extracted layout and
every other block from its schematic with estimated wire loads, with the
controller cosimulated in ngspice (d_cosim). Such figures are marked
"extracted array". Each table names the run that made it.

2 Pins
======

The pins of the analog core aaf_core are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inm
     - in
     - Differential input, common mode within ±3 mV of vcm
   * - outp, outm
     - out
     - Filter output, at most 0.2 pF a side, no DC load
   * - vcm
     - out
     - Common mode for the driving stage, at most 0.5 pF and a gate
   * - iptat
     - in
     - PTAT reference, 40 nA at 27 C, drawn out of the pin. The start-up
       figures hold for a reference with no capacitance on the pin;
       capacitance on iptat slows the start-up on slow supply ramps.
   * - code5 to code0
     - in
     - DAC code from sar_ctrl, reset value 32
   * - cal_en
     - in
     - Powers the calibration front end and switches the filter off
   * - phi_clk
     - in
     - Gated 1 MHz calibration clock
   * - int_rst, chop, strobe
     - in
     - Integrator reset, chopper phase and comparator clock
   * - comp
     - out
     - Comparator decision, high when the replica's Gm is below 2·fclk·Cs

The pins of the controller sar_ctrl are listed below. Every output is
registered on the rising edge of clk, except phi_clk, which is clk gated by
a latch that is transparent while clk is low.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - clk
     - in
     - 1 MHz reference clock
   * - pg
     - in
     - Power-good, active high, asynchronous; released through a two-stage synchroniser
   * - cal_req
     - in
     - Re-calibration request, synchronous to clk, ignored while done is low
   * - comp
     - in
     - Comparator decision, read at the end of each decision cycle
   * - code[5:0]
     - out
     - DAC code, 32 while pg is low and through each start-up wait
   * - done
     - out
     - High once the code is held
   * - cal_en
     - out
     - High from the release of pg, or from a request, until done
   * - phi_clk
     - out
     - clk during the search, low otherwise
   * - int_rst, chop, strobe
     - out
     - Integrator reset (high while idle), chopper phase, comparator clock (low in a decision cycle)

3 Operating conditions
======================

The channel is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     -
   * - Temperature
     - −40 to 85 C
     -
   * - Reference iptat
     - 40 nA at 27 C, PTAT
     - Supplied by the system, with no capacitance on the pin for the
       start-up figures, since capacitance on iptat slows the start-up on
       slow supply ramps. The calibration absorbs 0.70 to 1.30 times the
       reference at 27 C (section 8.4). At slow process and −40 C the code
       range ends close to the nominal reference, so a reference below its
       nominal value is not covered there.
   * - Clock clk
     - 1 MHz
     - Sets the calibrated cutoff
   * - Power-good threshold
     - 1.55 V on the rising supply
     - A detector with margin below 1.62 V
   * - Input common mode
     - vcm ± 3 mV
     - The driving stage takes vcm as its reference
   * - Output load
     - at most 0.2 pF a side
     - No DC load

The corners of the specification pair the slow process with −40 C, 1.62 V
and high resistors and capacitors (ss_cold), and the fast process with
85 C, 1.98 V and low resistors and capacitors (ff_hot). The typical corner
(tt) is 27 C and 1.8 V. Six crossed corners are recorded in section 7.

4 Electrical characteristics
============================

The figures below come from one sign-off run, ``signoff run
signoff/channel.toml`` as ``make signoff``, the target that CI runs, makes
it on a clean clone of revision 4da2e67, with the array from its extracted layout (source:
extracted array). For the channel, bias_loop and
startup benches each corner holds four mismatch samples with fixed seeds,
and the range over them is given. The drift row is taken on the nominal
circuit. The filter figures are the worst of three input common-mode cases
(vcm − 3 mV, vcm and vcm + 3 mV). Noise is an estimate from .noise with the
clock stopped, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Cutoff after calibration, kHz
     - 90 to 110
     - extracted array
     - 98.5 to 102.9
     - 93.1 to 97.9
     - 99.6 to 105.2
   * - Cutoff at the reset code 32, kHz
     - reported
     - extracted array
     - 96.5 to 100.5
     - 78.5 to 83.5
     - 114.8 to 118.6
   * - Code reached
     -
     - extracted array
     - 33 to 36
     - 44 to 49
     - 23 to 26
   * - Passband gain at 1 kHz, dB
     - −1 to 1
     - extracted array
     - −0.43 to −0.29
     - −0.53 to −0.39
     - −0.37 to −0.23
   * - HD3, 50 mVpp differential at 10 kHz, dBc
     - at most −40
     - extracted array
     - −58.1 to −57.4
     - −51.7 to −50.8
     - −60.4 to −59.9
   * - Input noise, 1 Hz to 100 kHz, µVrms (.noise estimate)
     - at most 200
     - extracted array
     - 44.6 to 46.1
     - 39.7 to 41.3
     - 49.5 to 51.5
   * - Done after power-good, µs
     - at most 100
     - extracted array
     - 88.9
     - 88.9
     - 88.7
   * - Supply current of the analog core, code held, µA
     - at most 15 (stretch 8)
     - extracted array
     - 6.44 to 6.75
     -
     -
   * - Bias loop phase margin, degrees
     - at least 55
     - extracted array
     - 62.8 to 66.9
     - 63.3 to 68.4
     - 59.4 to 63.3
   * - Calibration integrator phase margin, degrees (a)
     - at least 55
     - extracted array
     - 96.8 to 97.0
     - 94.8 to 94.9
     - 99.4 to 99.8
   * - Start-up after vdd reaches 1.62 V, 1 µs and 100 µs ramps, µs
     - at most 20
     - extracted array
     - 0.9 to 7.6
     - 3.2 to 13.3
     - 0.1 to 6.7
   * - Cutoff drift at the corner temperature after calibration at 27 C, %
     - reported
     - extracted array, nominal
     -
     - −9.1
     - +6.2
   * - Model cutoff against the transistor biquad, %
     - at most 5
     - model and extracted array
     - 0.03
     - 0.05
     - 0.20

(a) The integrator bench opens each
integrator's loop between its summing node and the units' gates by double
injection, with the replica and Cs paths in their φ2 state, the comparator's
input, the cross capacitors and the bias in place, at codes 0, 32 and 63 and
both Ci exchanges. Each side is opened alone with the other closed, and both
together in differential and in common mode. The worst margin, common mode
at code 63, is given.

The cutoff meets its limit at every corner. The stretch goal of 95 to
105 kHz is missed in three samples: at ss_cold in samples 3 and 4 (93.1 and
94.5 kHz) and at ff_hot in sample 1 (105.2 kHz). The start-up bench also
judges the end of every run within 1 mV of rep − vcm and 1% of the unit
current of the sample's own operating point, which every sample meets.

The same run gives the figures of the project's own rows, listed below.
The unit current without mismatch misses its 1% at ss_cold and at ff_hot,
and stands on signoff/pending. At ff_hot it passed the row before the
filter was switched off during the calibration, since the regulator now
carries the front end alone through the start-up wait (failure note 15.3).
The held cutoff after a supply step meets its 1% at every corner, with
+0.95% at worst (ss_cold, sample 3). The supply step holds the code reached
and runs the cutoff at vcm at 1.62 V and at 1.98 V, and the larger move
from the cutoff at the corner's own supply is given. The calibration takes
up a static loop offset, because its replica is judged at the trip point of
the self-biased test-voltage string as the cells sit (design review, item
B3).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Replica output against vcm without mismatch, mV
     - −1 to 1
     - extracted array
     - −0.01
     - −0.43
     - +0.52
   * - Unit current against the DAC current without mismatch, %
     - −1 to 1
     - extracted array
     - −0.02
     - −1.17
     - +1.09
   * - Margin from the bias settling to the end of the start-up wait, µs
     - at least 0
     - extracted array
     - 9.6 to 15.2
     - 7.0 to 13.8
     - 3.1 to 17.3
   * - Code step after a re-calibration request, nominal
     - at most 1
     - extracted array
     - 0
     -
     -
   * - Held cutoff after a supply step across 1.62 to 1.98 V, %
     - −1 to 1
     - extracted array
     - −0.41 to −0.36
     - +0.75 to +0.95
     - −0.79 to −0.75

The frequency response at the code reached is shown below for mismatch
sample 1 of each corner, with the input common mode at vcm (source:
extracted array, the same run). The figure is drawn by
scripts/datasheet_plots.py (``make plots RUN=FOLDER`` on that run's
build/signoff/channel).

.. image:: datasheet_response.png
   :alt: Frequency response after calibration at tt, ss_cold and ff_hot

5 Calibration
=============

The calibration runs once after power-good. The controller releases its
reset through a two-stage synchroniser, powers the front end and switches
the filter off (cal_en), and waits 26 cycles for the bias to settle under
the front end's load. It then decides the
six bits from the top and rounds the result. Each decision sets the trial bit, waits for the bias
to settle after the code step, resets the integrators for one cycle,
integrates for four cycles (after two the chopper reverses the test
voltage and exchanges the integrators' feedback capacitors, so the
integrators' offsets cancel), and strobes the comparator for one cycle.
The bit keeps its trial value when comp is high. After the last bit the
search has found the code c just below the balance, and one more decision
judges c + 1/2: the code is c in the first chopped half of its window and
c + 1 from the clk edge where chop rises, so the window integrates the mean
of the two. comp high keeps c + 1, and comp low returns to c, so the kept
code is the nearest to the balance. At code 63 the window runs with 63 in
both halves and its decision is not used. The code is then held, done is
asserted, cal_en falls and phi_clk stops. The filter is switched on again
at that edge, and its output needs a further 8.3 µs after done rises to
settle, so it must be ignored for that time too. In that time vddf dips by
0.36 V as the filter's nodes charge and recovers to within 1% in 3.4 µs
(a hand run of the calibration at tt, nominal, extended 40 µs past done
with a 50 mVpp 10 kHz input, revision 4da2e67, extracted array; the output
is then within 1% of the tone's amplitude). The schedule in
1 µs cycles from pg is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - Cycles
   * - Reset synchroniser
     - 2
   * - Start-up wait
     - 26
   * - Bits 5 to 3: settle 0, 5 and 4, then reset 1, integrate 4, strobe 1
     - 27
   * - Bits 2 to 0: settle 3, 3 and 2, then reset 1, integrate 4, strobe 1
     - 26
   * - Rounding: settle 2, reset 1, integrate 4 (c, then c + 1), strobe 1
     - 8
   * - Done after pg
     - 89

A high level on cal_req at a clk edge while done is high starts a
re-calibration. done falls at that edge, the code returns to 32 with cal_en
high for the 26-cycle wait, so that the bias and the front end settle as at
power-up, and the whole search runs again. done returns 87 cycles after the
request. The filter is switched off in that time, so the system must ignore
its output until it has settled after done. A request at tt ends on the
power-up code (``signoff sim signoff/channel.toml recal --corner tt
--samples 0`` on revision 3383c76, schematic with the extracted array): code
34 at power-up and again after the request, done 88.9 µs after pg and 87.3 µs
after the request.

The rounding window was run on the front end alone at the codes either side
of the balance, with the filter switched off as in the calibration
(``signoff sim benches/design.toml cal_frontend --corner C --samples 0`` on
revision 4da2e67, schematic with the extracted array). With c in the first
half and c + 1 in the second, as the controller runs it, the window
integrates 0.869 of the step from c to c + 1 at tt (codes 36 and 37) and
0.494 at ff_hot (codes 25 and 26), against the 0.5 of an ideal half step. At
ss_cold the bench found no balance, because its own search ended on a code
whose neighbours both read above it. A code step lifts vcm and vddf
whichever way the code moves, and they have not recovered by the strobe, so
at tt the search keeps code c up to about c + 0.87 rather than c + 0.5.
With the filter running beside the front end (revision c2298d2) the window
had integrated 0.415 at tt and 0.556 at ss_cold. The kick stands as an open
item.

The code against time after power-good is shown below for mismatch sample 1
of each corner (source: extracted array, the run of section 4). The code is
read once a clock period, between clock edges.

.. image:: datasheet_calibration.png
   :alt: Calibration code against time at tt, ss_cold and ff_hot

Near the balance one LSB of imbalance integrates to 4.2 to 5.4 mV at tt
between codes 28 and 40 (the model bench's front-end run, section 8),
against a comparator offset of at most 3 mV at 3σ. A comparator offset can
therefore move the code reached by one LSB.

The cutoff after calibration drifts with temperature, because the code is
held while the unit's gm/I falls more slowly than the PTAT reference
rises. On the transistors the held cutoff moves −10.5% from 27 to −40 C at
ss and +6.4% from 27 to 85 C at ff (``signoff sim benches/design.toml
drift_slope --corner ss_cold,ff_hot --samples 0``, revision e1c3a6c, code
32, extracted array), in line with the drift row of section 4. On the
model, a calibration at 27 C is followed by −8.5% at −40 C and +9.0% at
85 C at tt (section 8.4). The held cutoff thus moves about 0.16% a kelvin
below 27 C and 0.11% a kelvin above. A system that needs a tighter cutoff
than that gives asserts cal_req when the die temperature has moved from
that of the last calibration, and ignores the filter's output for the
87 µs until done returns and for the settling after it. The cause and
the reference slope that would remove the drift are given in the cutoff
budget, section 5.

The calibration and the held cutoff were also run under disturbances at
the locked corners without mismatch (``make disturbances`` on revision
1711911, whose circuits are those of 4da2e67, extracted array, the record
in doc/disturbances.rst). Each case
is given below as the code step and the cutoff's move at vcm against the
clean run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - 50 mVpp supply ripple at 100 kHz from pg to done
     - +1, +1.32%
     - 0, 0%
     - +1, +1.62%
   * - 50 mVpp supply ripple at 997 kHz from pg to done
     - +2, +2.66%
     - +1, +1.16%
     - +2, +3.31%
   * - 50 mVpp input tone at 10 kHz or 95 kHz through the calibration
     - 0, 0%
     - not run
     - not run
   * - Calibrated at 1.62 V, code held, measured at 1.98 V
     - +0.74%
     - +0.92%
     - +0.74%
   * - Calibrated at 1.98 V, code held, measured at 1.62 V
     - −0.74%
     - −0.95%
     - −0.73%
   * - Brown-out after done, vdd to 1.2 V for 20 µs with pg following
     - 0, 0%
     - not run
     - not run

A supply that settles anywhere in its range after power-up thus moves the
held cutoff by less than 1% without mismatch. The supply_step row of
section 4 takes the same step on every mismatch sample. Supply ripple near
the clock frequency beats with the clock and moves the code by up to two
steps, and ripple at 100 kHz by one step at tt and ff_hot, so a system with
such ripple on vdd must filter it during the calibration, since the design
review's item P7 is still open. The input tones cannot move the code,
because the filter is switched off while the search runs.

After a brown-out that drops pg, the controller resets and calibrates again
from code 32. At tt done returns 88.9 µs after pg returns, with the same
code as before. From the start of the wait until done returns, the filter
is switched off, and its output must be ignored until it has settled.

6 Supply current
================

The supply current splits between the analog core and the controller, in
two states: with the code held, and during the calibration. While cal_en is
high the filter cells are switched off, so the front end's current takes
the place of theirs. The analog core's current with the code held is taken
from the 10 kHz tone run after the calibration, and during the calibration
as the mean from cal_en rising to done in the calibration run (source:
extracted array, the run of section 4, four mismatch samples at tt). The
controller's current is the power that the OpenROAD flow's final layout
draws with clk at 1 MHz, at the typical Liberty corner (tt_025C_1v80) and
1.8 V, divided by 1.8 V (source: the ctrl_flow bench in the same run). The
flow estimates it with comp and pg toggling on one cycle in ten, so it
stands for the calibration. After done the clock still runs, and the table
keeps the same figure for the controller, an upper bound in that state. The
currents at tt are given below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - Code held, µA
     - cal_en rising to done, µA
     - Source
   * - Analog core
     - 6.44 to 6.75
     - 8.00 to 8.38
     - extracted array
   * - Controller, clk at 1 MHz
     - 1.83
     - 1.83
     - flow's layout, typical Liberty
   * - Channel
     - 8.27 to 8.58
     - 9.83 to 10.21
     - sum of the two

The specification's supply row (at most 15 µA at tt, stretch 8 µA) is
judged in both states: on the analog core with the code held (row idd),
and on the channel with the controller during the calibration (row
idd_cal), which the channel bench prints with the controller's figure
added. During the calibration the front end draws in place of the filter
cells: cal_int's 84 units and cal_sc's 56-unit test-voltage strings from
vddf, the calibration replica, and clkgen at 1 MHz from vdd. Both rows are
met in every sample, and the analog core with the code held also meets
the stretch goal.

7 Mismatch and crossed corners
==============================

7.1 Mismatch
------------

The calibrated cutoff over 10 mismatch samples a corner is summarised below
in kHz (source: extracted array, ``make mismatch MISMATCH_SAMPLES=10`` on
revision efd2fdc, 44 minutes on 8 cores, the record in doc/mismatch.rst).
The record holds 10 samples a corner, not 30, because a 30-sample run takes
about two hours on this machine. Every sample calibrated and met the cutoff
row.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Corner
     - Mean
     - Sigma
     - Mean − 3σ
     - Mean + 3σ
     - Worst sample
   * - tt
     - 101.50
     - 1.89
     - 95.83
     - 107.17
     - 103.44 (seed 6)
   * - ss_cold
     - 95.32
     - 1.60
     - 90.52
     - 100.11
     - 92.14 (seed 3)
   * - ff_hot
     - 101.98
     - 1.31
     - 98.06
     - 105.91
     - 103.48 (seed 1)
   * - ss_cold_rc_low
     - 96.67
     - 1.70
     - 91.58
     - 101.77
     - 93.72 (seed 3)
   * - ff_hot_rc_high
     - 102.69
     - 1.49
     - 98.22
     - 107.16
     - 104.94 (seed 6)

The range at 3σ holds 90 to 110 kHz at all five corners, and misses the
stretch goal of 95 to 105 kHz at all five. Two terms hold it back: the means
spread from 95.3 to 102.7 kHz, mostly the calibration's own supply term (the
nominal cutoff is 96.25 kHz at ss, −40 C and 1.62 V against 100.62 kHz at
1.98 V, cutoff budget, section 3), and the spread of 1.3 to 1.9% a sigma
alone takes 3σ past 5% at tt.

7.2 Crossed corners
-------------------

Each block's short bench was run once at the six crossings, without
mismatch (source: schematic with the extracted array, ``make crossings
CROSSINGS_JOBS=6`` on revision 4da2e67, the record in doc/crossings.rst).
The channel figures are given below. The supply is the analog core's with
the code held, and the supply during calibration includes the controller.

.. list-table::
   :header-rows: 1
   :widths: 16 16 10 7 10 8 8 9 11

   * - Corner
     - Process, vdd, temperature
     - Resistors and capacitors
     - Code
     - Cutoff, worst, kHz
     - Gain, dB
     - HD3, dBc
     - Supply, µA
     - Supply during calibration, µA
   * - ss_cold_1v98
     - ss, 1.98 V, −40 C
     - high
     - 52
     - 101.72
     - −0.41
     - −51.5
     - 6.31
     - 8.49
   * - ss_hot_1v62
     - ss, 1.62 V, 85 C
     - high
     - 38
     - 97.78
     - −0.26
     - −59.5
     - 8.10
     - 11.07
   * - ff_hot_1v62
     - ff, 1.62 V, 85 C
     - low
     - 25
     - 101.24
     - −0.27
     - −59.6
     - 6.71
     - 9.98
   * - ff_cold_1v98
     - ff, 1.98 V, −40 C
     - low
     - 36
     - 103.75
     - −0.43
     - −52.4
     - 5.18
     - 8.43
   * - ss_cold_rc_low
     - ss, 1.62 V, −40 C
     - low
     - 34
     - 96.85
     - −0.40
     - −51.4
     - 4.95
     - 7.77
   * - ff_hot_rc_high
     - ff, 1.98 V, 85 C
     - high
     - 40
     - 102.28
     - −0.28
     - −60.0
     - 8.42
     - 12.92

The cutoff lies within 96.85 to 103.75 kHz. On the present bias regulator
the margin at code 0 fails the 55° limit at ff, −40 C, 1.98 V and at ss,
−40 C, 1.62 V with low resistors and capacitors, a code that no search sets
there. The margin there is 52.9° and 52.7°, against 70.1° and 70.5° at code
32 and 73.4° and 71.5° at code 0 with cal_en high, and the searches end on
codes 36 and 34. At the other crossings the margin is at least 59.8°.
Start-up takes at most 9.3 µs. The front-end bench found no balance at ss
and at ff, 85 C, 1.62 V, where its search stopped below the balance.

8 Real-number model
===================

8.1 Equations
-------------

The model (model/aaf_core_model.sv) is a SystemVerilog module with real
ports for the input, the output, vcm, vdd, the temperature and iptat, and
logic ports for the code and the controls, so it replaces aaf_core beside
sar_ctrl in a logic testbench. It is not synthesisable. Its equations, with
the differential voltages vin, vx (internal node) and vy (output), are as
follows.

- Unit current: Iu = dac_gain · iptat · (32 + code) / 64.
- Replica gm: gm = main_units · Iu / (n · UT) · 2 / (1 + √(1 + 4 Iu / Is)) ·
  (1 + supply_coeff · (vdd − fit_vdd)), with n = slope_n · (1 + tc_slope ·
  (T − fit_temp)) and Is growing as √T.
- Biquad: (C1 + Cx) dvx/dt = Gm1 vin + Gm2 vy − g1 vx and (C2 + Cy + Cload/2)
  dvy/dt = Gm3 vx − g4 vy, where each Gm and g is its ratio times gm, and C1
  and C2 are their MIM square counts times one square. The cutoff and the
  passband gain are solved in closed form from these, and the output is
  integrated in 10 ns steps.
- Balance: each clock period the integrated difference moves by
  (k · transfer · Cs · ΔVcs − gm · ΔVrep · T) / Ci, where k = 2 and Cs is its
  square count times one square plus the trim term, which holds the trim
  square and the plates' replica load. The comparator
  decides the sign of the difference plus its offset on the strobe's fall.

8.2 Parameters
--------------

The model bench (``model`` in signoff/channel.toml) takes every electrical
parameter from block runs at the corner under test, as listed below. The
square counts and k come from the design (scripts/netlists.py and
scripts/cal_netlists.py).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Block run
   * - dac_gain, slope_n, Is
     - idac6, bias_reg and the array at codes 0, 16, 32, 48 and 63: the DAC current and the replica's gm at 1 kHz, fitted by least squares
   * - tc_slope
     - The same at code 32 at the two other temperatures of −40, 27 and 85 C
   * - supply_coeff
     - The same at code 32 at the other supply ends of 1.62 and 1.98 V
   * - Gm1 to Gm3, g1, g4, Cx, Cy
     - The array's two-port at 100 kHz, one port driven at a time, at code 32
   * - One square, trim term
     - The kit's MIM capacitor, 20 µm square; the whole Cs with its plates held at vcm, less its whole units, from the front-end block run
   * - ΔVrep, ΔVcs, vcm
     - cal_sc's strings at the operating point, front end enabled
   * - transfer, Ci
     - One chopped decision of the transistor front end at three codes about the ideal balance, on the controller's schedule: the balance gives the share of each Cs packet that the integrators take, and the slope over codes gives the integrating capacitance

The parameters at tt are committed in model/params_tt.txt, written by
``make model-params``, for the controller's logic benches, which have no
corner.

8.3 Model against transistors
-----------------------------

The model bench calibrates the model with sar_ctrl in Icarus, then runs the
transistor biquad (extracted array, with bias_reg and idac6) at the code
that the model reached and at codes 0 and 63. The figures below come from
``signoff sim signoff/channel.toml model --corner tt,ss_cold,ff_hot
--samples 0 -j 3`` on revision 966efae, without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code reached by the model
     - 34
     - 51
     - 22
   * - Cutoff, model, kHz
     - 100.27
     - 98.51
     - 100.40
   * - Cutoff, transistor biquad at that code, kHz
     - 100.34
     - 98.55
     - 100.73
   * - Error, % (row model_fc, at most 5)
     - 0.07
     - 0.05
     - 0.33
   * - Error at code 0, %
     - 1.49
     - 1.62
     - 1.27
   * - Error at code 63, %
     - 0.29
     - 0.25
     - 0.33
   * - Passband gain, model and transistors, dB
     - −0.21 and −0.21
     - −0.16 and −0.16
     - −0.24 and −0.24
   * - Packet share taken by the integrators
     - 0.958
     - 0.927
     - 0.968
   * - Integrating capacitance, pF
     - 2.00
     - 1.85
     - 2.51

Without mismatch the whole channel on the transistors reaches codes 34, 51
and 21 at tt, ss_cold and ff_hot (the cutoff bench of the design
configuration on revision 23a4e2e, extracted array), against the model's
34, 51 and 22, so the model's calibration follows the transistors' to
within one code. Because
the model takes C1 from the design's square count, a netlist whose C1
differs from the design is caught by the model row. The planted fault
c1_with_c2_count lays out C1 with C2's count of ten squares. Its own run
within ``signoff run signoff/channel.toml --only faults -j 4`` on revision
296cdbb moved the error to 35.4 to 36.4% over the three corners. That run
was stopped after its three fault runs, during its clean rerun of the whole
specification on one core.

8.4 Long records
----------------

Records too long for CI are made on the model by ``make model-records``
(revision 966efae, doc/model_records.rst), with the parameters taken at each
process corner as above. After a calibration at 27 C with the code held,
the cutoff moves by −8.5 to +9.0% over −40 to 85 C at tt (−8.6 to +9.1% at
ss and −8.0 to +8.4% at ff), nearly the same at every supply. The
transistor drift row of section 4, taken at the corners' own process and
temperature, gives −9.1% at ss_cold and +6.2% at ff_hot. With the PTAT
reference scaled from 0.70 to 1.30 times its value and a calibration at
27 C and 1.8 V, the code reached moves from 63 to 19 at tt, with the cutoff
within 100.3 to 101.3 kHz. At ss the search reaches code 63 below 0.80 times the reference,
and the cutoff falls to 88.9 kHz at 0.70. At ff the code stays within 53 to
14 and the cutoff within 99.2 to 100.9 kHz. This range holds at 27 C. At
slow process and −40 C the code range ends close to the nominal reference,
so a reference below its nominal value is not covered there.

9 Controller
============

9.1 Implementation
------------------

sar_ctrl is taken through the stock OpenROAD flow (OpenROAD-flow-scripts,
platform sky130hd, cells sky130_fd_sc_hd) by the ctrl_flow bench
(benches/ctrl_flow.py with flow/sar_ctrl/). The flow repairs the slow
corner (ss, 100 C, 1.60 V) and the fast corner (ff, −40 C, 1.95 V) together.
The final timing is then taken on the routed layout with one corner loaded
at a time and a derate of 0.95 on early and 1.05 on late delays. The clock
is 1 MHz, every output carries 0.1 pF and must settle within 50 ns of the
clock edge, and comp may arrive up to 400 ns after it. The latch clock gate
is timed by data checks at its AND gate. cal_req has the same input budget
as comp. The figures below come from the ctrl_flow bench in the sign-off
run of section 4, on revision 4da2e67 (source: the flow's routed layout
with its own extraction).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Result
   * - Setup slack, slow corner, ns
     - at least 0
     - 10.15
   * - Setup slack, fast corner, ns
     - at least 0
     - 10.00
   * - Hold slack, slow corner, ns
     - at least 0
     - 0.22
   * - Hold slack, fast corner, ns
     - at least 0
     - 0.10
   * - Clock gate setup slack, slow and fast, ns
     - at least 0
     - 498.2 and 499.3
   * - Clock gate hold slack, slow and fast, ns
     - at least 0
     - 1.06 and 0.32
   * - Routing violations
     - 0
     - 0
   * - Cells, without fill and taps
     - reported
     - 255
   * - Cell area, µm²
     - reported
     - 2,302

The worst setup slack is set by the 10 ns bound on the path from pg, not
by the logic. The worst hold path is the synchroniser's removal check at a
flip-flop of the phase register, which is met with 96 ps at the fast
corner. The flow's single extraction is used at both corners. DRC and
LVS of the controller's layout are not run.

9.2 Logic benches
-----------------

The controller has two Icarus benches of its own, listed below. The bench
around the model uses the model's parameters at tt from
model/params_tt.txt and moves Cs to place each balance. The figures come
from ``signoff sim signoff/channel.toml ctrl_reset`` and ``signoff sim
signoff/channel.toml ctrl_bench`` on revision 3383c76 (source: model and
RTL).

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Bench
     - What it runs and checks
     - Result
   * - ctrl_reset
     - 55 power-ups with every register unknown, pg released before, at and after each clk edge, and pg falling again 1 to 120 cycles later at each clk phase for a 20 ns glitch or 1, 3 or 40 cycles, each with cal_req low, held high through the reset, and moving at the falls of clk. Every output bit must be 0 or 1 from two clk rises after the release, and must equal its reset value while pg is low.
     - 0 unknown of 1,260,993 bits checked
   * - ctrl_bench
     - 2,232 searches with comparator offsets of −3, 0 and +3 mV, balances in 1/8-code steps from −0.5 to 63.5 and in 1/32-code steps through half a code either side of 8, 16 and on to 56, and 140 re-calibration requests 0 to 19 cycles after done, held 1 to 3 cycles. Requests while done is low (in the wait, in a decision, and held across the rise of done) must be ignored. It checks the final code against the code nearest to the balance that the model gives with the offset (either neighbour within a sixteenth of a code of a half), the code in each half of the rounding window, done within 100 µs of pg and of a request, code 32 with cal_en high and no phi_clk through the 26-cycle wait after a request, the same code after a request, cal_en low and phi_clk stopped after done, and the reset, chop and strobe sequence of every decision.
     - 0 failures of 1,592,420 checks

A logic fault is planted in a copy of the RTL
(tests/faults/ctrl_trial_bit_order.patch, the next trial bit set before the
bit index moves down), and ctrl_bench counted 73,488 failures with it in
the fault run of the sign-off run of section 4. When pg falls while clk is high, phi_clk stays high until
clk falls, at most 500 ns, because the gate latch passes no short pulse.

10 Layout of the array
======================

The transconductor array gm_array, with the four transconductors, the
calibration replica and the dummies, is drawn as one row of 164 unit
inverters, 442.8 µm by 35.4 µm (15,642 µm²), by scripts/gm_array_layout.py.
The row is mirror symmetric about its centre, where the replica sits, so
the main inverters and both output halves of each transconductor share one
centroid. The transconductors' pfet sources reach the switched rail vfilt
on a met2 line, and the replica's stay on vddf. The array is signed off
with ``signoff run signoff/gm_array.toml`` as ``make test`` runs it, on a
clean clone of revision 4da2e67 (source: extracted layout): DRC is clean in
KLayout and Magic, LVS matches, and the passband gain of the biquad built
on the extracted array is −0.34 to −0.19 dB over tt, ss_cold and ff_hot with
four mismatch samples each, against −1 to 1 dB. The details are in
doc/gm_array.rst. The picture below is drawn from the layout of that
revision by scripts/gm_array_picture.py, with wells and implants hidden.

.. image:: gm_array.png
   :alt: Layout of the transconductor array

The capacitors, the bias, the calibration front end and the controller are
not drawn, so their figures come from the schematic with estimated wire
loads, or for the controller from the flow's own layout.

11 Third-order variant
======================

11.1 Description
----------------

The variant aaf3_core is a fully differential third-order Butterworth
gm-C low-pass filter with a cutoff of 100 kHz, or 30 kHz with range30
high. It keeps every block of the channel except the filter, and is
calibrated by the same front end and controller. The filter filt3 is a
first-order section (Gm5 into C3, loaded by Gm6 with its input tied to its
output) followed by a biquad with C1 = C2, for Q = 1, on the array
gm_array3 of six gm_cell and the channel's replica pair. Each node's whole
capacitance, MIM with its gates, junctions and wires, is the channel's whole
C1 over the root of two, so at the same code the variant's cutoff is the
channel's (within +0.01 to +1.40% over the corners, filt3_ac and
biquad_ac at code 49, nominal, revision 67a130e, schematic).

At range30 high a bank of MIM squares, about 7/3 of the node's
capacitance, is switched across each of C1, C2 and C3, so the cutoff falls
by the capacitance ratio. The unit current, Cs, Ci, the bias and the
calibration are the same at both ranges, so one calibration serves both.
The banks are joined to their nodes by 10 µm nfets with gates at vdd, and
held at vcm by 1 µm nfets while off. The switches' zero lies at 12.9 MHz or
above, and their off-state junctions add about 0.03% to a node. The ratio
of the 30 kHz cutoff to the 100 kHz one is 0.3004 at tt, 0.2966 at ss_cold
and 0.3051 at ff_hot (``signoff sim benches/design.toml filt3_ac --corner
tt,ss_cold,ff_hot --samples 0 --at range30=0,1`` on revision e403ba1, code
49, schematic), because the banks are pure MIM while the nodes are not.

11.2 Pins
---------

The pins of aaf3_core are those of aaf_core (section 2), with the one
below added.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - range30
     - in
     - 30 kHz range when high, a logic level on vdd, buffered inside by
       kit cells. It must be held while done is low, and may change while
       done is high.

A change of range30 falling kicks vcm by 15.1 mV and vddf by 15.5 mV at
tt, and both return within 1 mV in 3.0 and 5.5 µs (``signoff sim
benches/design.toml range_step --corner tt --samples 0`` on revision
67a130e, code 34, schematic). At ff_hot the kicks are 19.3 and 22.5 mV
(design review, item W4). The differential output after a range change
was not run. The output should be ignored for 30 µs after a range change,
five time constants of the 30 kHz cutoff, which is an estimate.

11.3 Electrical characteristics
-------------------------------

The figures below come from one sign-off run, ``signoff run
signoff/channel3.toml`` as ``make signoff``, the target that CI runs,
makes it on a clean clone of revision 4da2e67, with four mismatch samples a corner (source: schematic,
since gm_array3 is not drawn; its wire loads are estimated from the drawn
gm_array's extraction). The drift and model rows are nominal. As for the
channel, the filter figures are the worst of three input common-mode cases,
and the noise is a .noise estimate with the clock stopped, integrated from
1 Hz, so that it bounds the specification's band from 1 kHz from above.
The bench calibrates with range30 low and holds the code while the row's
range is taken, so the 30 kHz rows of a sample share its calibration. One
calibration with range30 high from the supply ramp reached the same code
(design review, item W7).

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Parameter
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Cutoff after calibration, kHz, 100 kHz range
     - 90 to 110
     - schematic
     - 98.8 to 102.3
     - 94.4 to 98.3
     - 100.8 to 102.1
   * - Cutoff after calibration, kHz, 30 kHz range
     - 27 to 33
     - schematic
     - 29.7 to 30.7
     - 28.0 to 29.2
     - 30.7 to 31.1
   * - Cutoff at the reset code 32, kHz, 100 kHz range
     - reported
     - schematic
     - 96.9 to 100.4
     - 79.2 to 83.4
     - 114.8 to 117.8
   * - Cutoff at the reset code 32, kHz, 30 kHz range
     - reported
     - schematic
     - 29.1 to 30.1
     - 23.5 to 24.7
     - 35.0 to 35.9
   * - Gain at twice the cutoff against 1 kHz, dB, 100 kHz range
     - −19.13 to −17.13
     - schematic
     - −17.89 to −17.59
     - −17.94 to −17.54
     - −17.85 to −17.61
   * - Gain at twice the cutoff against 1 kHz, dB, 30 kHz range
     - −19.13 to −17.13
     - schematic
     - −17.77 to −17.48
     - −17.82 to −17.43
     - −17.70 to −17.45
   * - Passband gain at 1 kHz, dB, 100 kHz range
     - −1 to 1
     - schematic
     - −0.67 to −0.42
     - −0.90 to −0.50
     - −0.59 to −0.38
   * - Passband gain at 1 kHz, dB, 30 kHz range
     - −1 to 1
     - schematic
     - −0.67 to −0.42
     - −0.90 to −0.50
     - −0.59 to −0.38
   * - HD3, 50 mVpp differential at a tenth of the cutoff, dBc, 100 kHz range
     - at most −40
     - schematic
     - −54.8 to −54.7
     - −48.7 to −48.4
     - −57.4 to −57.1
   * - HD3, 50 mVpp differential at a tenth of the cutoff, dBc, 30 kHz range
     - at most −40
     - schematic
     - −56.1 to −55.8
     - −51.2 to −50.6
     - −57.9 to −57.6
   * - Input noise, 1 Hz to the cutoff, µVrms (.noise estimate), 100 kHz range
     - at most 200
     - schematic
     - 60.2 to 62.2
     - 54.1 to 56.1
     - 67.4 to 68.3
   * - Input noise, 1 Hz to the cutoff, µVrms (.noise estimate), 30 kHz range
     - at most 200
     - schematic
     - 38.8 to 40.0
     - 36.0 to 37.3
     - 42.2 to 42.7
   * - Done after power-good, µs, 100 kHz range
     - at most 100
     - schematic
     - 88.9
     - 88.9
     - 88.7
   * - Done after power-good, µs, 30 kHz range
     - at most 100
     - schematic
     - 88.9
     - 88.9
     - 88.7
   * - Supply current, code held, µA, 100 kHz range
     - at most 15 (stretch 8)
     - schematic
     - 9.57 to 9.78
     - -
     - -
   * - Supply current, code held, µA, 30 kHz range
     - at most 15 (stretch 8)
     - schematic
     - 9.57 to 9.78
     - -
     - -
   * - Supply current from cal_en rising to done, with the controller, µA
     - at most 15
     - schematic and flow's layout
     - 9.53 to 10.04
     - -
     - -
   * - Bias loop phase margin, degrees, 100 kHz range
     - at least 55
     - schematic
     - 69.0 to 74.8
     - 72.0 to 76.2
     - 63.1 to 70.4
   * - Bias loop phase margin, degrees, 30 kHz range
     - at least 55
     - schematic
     - 67.8 to 72.5
     - 69.8 to 73.9
     - 62.8 to 68.7
   * - Calibration integrator phase margin, degrees, 100 kHz range
     - at least 55
     - schematic
     - 96.0 to 96.2
     - 94.0 to 94.1
     - 98.5 to 98.9
   * - Calibration integrator phase margin, degrees, 30 kHz range
     - at least 55
     - schematic
     - 96.0 to 96.1
     - 94.0 to 94.1
     - 98.5 to 98.8
   * - Start-up after vdd reaches 1.62 V, 1 µs and 100 µs ramps, µs, 100 kHz range
     - at most 20
     - schematic
     - 1.2 to 8.1
     - 3.3 to 15.0
     - 0.3 to 7.1
   * - Start-up after vdd reaches 1.62 V, 1 µs and 100 µs ramps, µs, 30 kHz range
     - at most 20
     - schematic
     - 1.0 to 7.8
     - 3.0 to 14.9
     - 0.3 to 6.7
   * - Margin from the bias settling to the end of the start-up wait, µs, 100 kHz range
     - at least 0
     - schematic
     - 8.8 to 15.0
     - 5.5 to 13.5
     - 2.3 to 16.8
   * - Margin from the bias settling to the end of the start-up wait, µs, 30 kHz range
     - at least 0
     - schematic
     - 9.4 to 15.6
     - 5.6 to 13.5
     - 2.9 to 17.5
   * - Cutoff drift at the corner temperature after calibration at 27 C, %, 100 kHz range
     - reported
     - schematic, nominal
     - -
     - −9.0
     - +6.0
   * - Cutoff drift at the corner temperature after calibration at 27 C, %, 30 kHz range
     - reported
     - schematic, nominal
     - -
     - −9.0
     - +6.2
   * - Model cutoff against the transistor filter, %, 100 kHz range
     - at most 5
     - model and schematic
     - 0.22
     - 0.24
     - 0.02
   * - Model cutoff against the transistor filter, %, 30 kHz range
     - at most 5
     - model and schematic
     - 0.70
     - 0.70
     - 0.51

Every row is met at both ranges and every corner except the held cutoff
after a supply step (row supply_step), which moves −0.41 to −0.32% at tt,
+0.64 to +1.05% at ss_cold and −0.77 to −0.66% at ff_hot over both ranges.
It misses its 1% in one sample (+1.05% at ss_cold, 30 kHz range, sample 3)
and stands on signoff/pending. The stretch cutoff of 95 to 105 kHz is
missed at ss_cold in sample 3 (94.4 kHz), and that of 28.5 to 31.5 kHz at
ss_cold in samples 1 and 3 (28.40 and 27.97 kHz). Both are met at tt and
ff_hot. The stretch supply current of 8 µA is missed with the code held
(9.57 to 9.78 µA). During the calibration the filter is switched off, so
the variant then draws about what the channel draws. In the same run the
bank laid out with 50 squares in place of its 34 and trim square was
caught by the model3_fc row, the model against the transistor filter
(32.4 to 33.1% at the 30 kHz range over the three corners).

The response at the code reached is shown below for mismatch sample 1 of
each corner, at both ranges, with the input common mode at vcm (source:
schematic, the same run), drawn by scripts/datasheet_plots.py (``make plots
RUN3=FOLDER``).

.. image:: datasheet_variant_response.png
   :alt: Frequency response of the variant after calibration at both ranges

11.4 Choosing between the channel and the variant
-------------------------------------------------

The two versions are compared below at tt, from the tables of section 4
and of this section.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at tt
     - Channel (aaf_core)
     - Variant (aaf3_core)
   * - Order, attenuation at twice the cutoff against 1 kHz
     - second, 13.1 to 13.3 dB
     - third, 17.6 to 17.9 dB (100 kHz), 17.5 to 17.8 dB (30 kHz)
   * - Ranges
     - 100 kHz
     - 100 kHz and 30 kHz, by range30
   * - Supply current of the analog core, code held
     - 6.44 to 6.75 µA
     - 9.57 to 9.78 µA
   * - Supply current from cal_en rising to done, with the controller
     - 9.83 to 10.21 µA
     - 9.53 to 10.04 µA
   * - Input noise, 1 Hz to the cutoff
     - 44.6 to 46.1 µVrms
     - 60.2 to 62.2 µVrms (100 kHz), 38.8 to 40.0 µVrms (30 kHz)
   * - HD3 at 50 mVpp and a tenth of the cutoff
     - −58.1 to −57.4 dBc
     - −54.8 to −54.7 dBc (100 kHz), −56.1 to −55.8 dBc (30 kHz)
   * - Unit inverters in the array
     - 164
     - 236
   * - MIM area of the filter, besides Cs (3,576 µm²)
     - 11,600 µm²
     - 56,917 µm², of which 41,941 µm² in the banks
   * - Source of the figures
     - extracted array
     - schematic array

The figures of both are those of sections 4, 6 and 11.3, from the sign-off
run of revision 4da2e67. The variant's attenuation figure is the worst of
the input common-mode cases, and so is the channel's, from the a2fc figure
that the channel bench prints (13.12 to 13.29 dB at tt in that run).

The variant is the choice where the attenuation at twice the cutoff, or a
30 kHz band, matters more than current and area. Its MIM area is about
five times the channel's, and its supply current with the code held about
1.5 times. During the calibration both filters are switched off, so the
two draw about the same.

12 Open items
=============

The items below are open, each with its best figure, and stand on
signoff/pending.

- The nominal calibrated cutoff lies within 1% of 100 kHz at 3 of 9
  corners. The replica load on Cs removed the capacitor term, and what is
  left is the calibration's own supply term (96.09 kHz at ss, −40 C and
  1.62 V against 100.47 kHz at 1.98 V).
- Over 10 mismatch samples the range at 3σ holds 90 to 110 kHz at all five
  corners of the record, and misses 95 to 105 kHz at all five (90.52 to
  100.11 kHz at ss_cold). The record predates the filter's rail switch and
  was not run again.
- The cutoff's stretch goal of 95 to 105 kHz is missed at ss_cold (93.1 kHz)
  and at ff_hot (105.2 kHz).
- The variant's held cutoff after a supply step across 1.62 to 1.98 V moves
  +1.05% at ss_cold in one mismatch sample at the 30 kHz range, against 1%.
- Supply ripple of 50 mVpp at 997 kHz during the search moves the code by
  up to two steps, and at 100 kHz by one step at tt and ff_hot.
- Without mismatch a unit at vcm carries 1.17% less than the DAC current at
  ss_cold and 1.09% more at ff_hot, against 1%, from the plain amplifier's
  offset of −0.43 and +0.52 mV.
- The drift after a calibration at 27 C (−9.1% at ss_cold, +6.2% at ff_hot)
  is reported, with cal_req as the remedy. A reference that removes it
  needs a temperature-flat current beside the PTAT pin.
- A code step kicks vcm and vddf, and with the filter switched off the
  rounding window integrates 0.869 of a step at tt against the half step
  (0.494 at ff_hot), so the search can keep a code up to 0.87 of a step
  below the balance.
- The front end integrates 4.2 to 5.4 mV a LSB against the 9 mV that the
  design review asks, and a 3 mV integrator offset still moves the
  integrated difference by about 2.5 LSB after chopping.
- The variant's supply current with the code held, 9.57 to 9.78 µA at tt,
  misses the stretch goal of 8 µA, which the channel meets. Its cutoff
  misses the stretch bands at ss_cold, in one sample at the 100 kHz range
  (94.4 kHz) and in two at the 30 kHz range (27.97 kHz at worst).
- The variant's array gm_array3, the capacitor array and the bias core are
  not drawn, so their figures come from the schematic with estimated wire
  loads.
- CI takes about 60 minutes against the 30 asked.
- range30 must be held while done is low, since a range change during a
  search can move its decisions (design review, item W1), and a range
  change kicks vcm by up to 19.3 mV.
