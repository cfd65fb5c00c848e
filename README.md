# chukar-tune

chukar-tune is a self-tuning anti-alias channel for SKY130, in two
versions that share every block but the filter. The channel is a fully
differential 100 kHz second-order Butterworth gm-C low-pass filter, and
the variant a third-order Butterworth with a second range at 30 kHz,
selected by range30. Each calibrates its own cutoff once at power-up and
again on request. The transconductors are Nauta cells built from unit
inverters in weak to moderate inversion, whose PMOS sources sit on a
regulated rail (vddf). A constant-gm loop adapted to inverters sets that
rail so that every unit inverter with its input at vcm carries the DAC
current. A 6-bit current DAC scales a PTAT reference, and a
successive-approximation controller searches its code until a replica
transconductor's current balances a switched capacitor clocked at 1 MHz.
The comparison is made in two chopped unit-inverter integrators and judged
by a StrongARM comparator. The calibrated cutoff then rests on a capacitor
ratio and the clock. While the calibration runs, a switch opens the
filter's transconductors from vddf, so the front end's current takes the
place of theirs and the supply current stays under 15 µA in every state.
The variant's range switches capacitor banks and never the current, so
one calibration serves both of its ranges.

## 1 Block diagram

The channel is the analog core aaf_core with the controller sar_ctrl, as
shown below.

```
 iptat ─► idac6 ──Iu──► bias_reg ──vddf──► biquad (gm_array: 4 gm_cell, C1, C2) ─► outp, outm
            ▲             │  vcm ──────────►   ▲  inp, inm                           vcm ─►
            │             │                    │ replica pair
            │ code[5:0]   │            cal_sc (ΔV, Cs, chopper) ◄── φ1, φ2 ◄── clkgen ◄── phi_clk
            │             │                    │
      ┌─────┴────┐  comp  ┌───────────┐  ┌────┴────┐
      │ sar_ctrl │ ◄──────┤ strongarm │◄─┤ cal_int │
      └──────────┘        └───────────┘  └─────────┘
   clk, pg, cal_req ►   done, cal_en, phi_clk, int_rst, chop, strobe ►
```

The variant's core aaf3_core has the same blocks, with filt3 in place of
the biquad: a first-order section and a biquad with Q = 1 on gm_array3 (six
gm_cell and the same replica pair), whose three node capacitors each take a
bank of about 7/3 of their capacitance at range30 high. Its pins are those
of aaf_core with range30 added, a logic input that kit cells on vdd buffer
into the banks' switch drives.

Each analog block is one SPICE subcircuit under cells/. bias_reg, clkgen,
strongarm, inv_unit, aaf_core and aaf3_core are hand-written. The regular
netlists are typed out by scripts and committed beside them: gm_cell,
gm_array, biquad, gm_array3 and filt3 by scripts/netlists.py, idac6 by
scripts/idac6.py, and cal_sc and cal_int by scripts/cal_netlists.py. The controller is synthesisable SystemVerilog in
rtl/sar_ctrl.sv, and in ngspice it runs in d_cosim on a Verilator build.
Design failures met so far are noted in doc/failures.rst, and the review of
the plan in doc/design_review.rst.

The pins of aaf_core are listed below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inm | in | Differential input, common mode within ±3 mV of vcm |
| outp, outm | out | Filter output, at most 0.2 pF a side, no DC load |
| vcm | out | Common mode for the driving stage, at most 0.5 pF and a gate |
| iptat | in | PTAT reference, 40 nA at 27 C, drawn out of the pin. The start-up figures hold for a reference with no capacitance on the pin; capacitance on iptat slows the start-up on slow supply ramps. |
| code5 to code0 | in | DAC code from sar_ctrl, reset value 32 |
| cal_en | in | Powers the calibration front end and switches the filter off |
| phi_clk | in | Gated 1 MHz calibration clock |
| int_rst, chop, strobe | in | Integrator reset, chopper phase, comparator clock |
| comp | out | Comparator decision, high when the replica's Gm is below 2·fclk·Cs |

The pins of sar_ctrl are listed below. Every output is registered on the
rising edge of clk, except phi_clk, which is clk gated by a latch.

| Pin | Direction | Description |
|---|---|---|
| clk | in | 1 MHz reference clock |
| pg | in | Power-good, asynchronous, released through a two-stage synchroniser |
| cal_req | in | Re-calibration request, synchronous to clk, ignored while done is low |
| comp | in | Comparator decision, read at the end of each decision cycle |
| code[5:0] | out | DAC code, 32 while pg is low and through each start-up wait |
| done | out | High while the code is held |
| cal_en, phi_clk, int_rst, chop, strobe | out | Front-end enable, gated clock and decision controls to aaf_core |

A high cal_req at a clk edge while done is high starts a re-calibration.
done falls at that edge, the code returns to 32 for the 26-cycle wait, and
the whole search runs again, so done returns 87 cycles after the request.
The filter is switched off meanwhile, and the system must ignore its output
until it has settled after done, 8.3 µs later at tt (datasheet section 5).

## 2 Results

The datasheet, doc/datasheet.rst, holds the figures at each corner with
their sources and runs: the specification table, the mismatch and
crossed-corner records, the calibration sequence and timing, the supply
current of the analog core and the controller, the real-number model
against the transistors, the controller's timing through the OpenROAD flow,
and the layout of the array. Its main results are summarised below. In the
Source column, "extracted array" means that gm_array is simulated from its
extracted layout and every other block from the schematic, with the
controller cosimulated. The sign-off tool's own table labels such rows "on
the schematic", which stands on signoff/pending as a tool row.

| Row | Limit | Source | Result over tt, ss_cold and ff_hot | Datasheet |
|---|---|---|---|---|
| Cutoff after calibration, kHz | 90 to 110 | extracted array | 93.1 to 105.2 | section 4 |
| Passband gain at 1 kHz, dB | −1 to 1 | extracted array | −0.53 to −0.23 | section 4 |
| HD3 at 50 mVpp and 10 kHz, dBc | at most −40 | extracted array | −50.8 at worst | section 4 |
| Input noise, 1 to 100 kHz, µVrms (.noise estimate) | at most 200 | extracted array | 51.5 at worst | section 4 |
| Done after power-good, µs | at most 100 | extracted array | 88.9 at worst | section 5 |
| Supply current of the analog core at tt, µA | at most 15 (stretch 8) | extracted array | 6.44 to 6.75 | section 6 |
| Supply current during calibration, channel with controller, at tt, µA | at most 15 | extracted array and flow's layout | 9.83 to 10.21 | section 6 |
| Bias loop phase margin, degrees | at least 55 | extracted array | 59.4 at worst | section 4 |
| Calibration integrator phase margin, degrees | at least 55 | extracted array | 94.8 at worst | section 4 |
| Start-up after vdd reaches 1.62 V, µs | at most 20 | extracted array | 13.3 at worst | section 4 |
| Model cutoff against the transistor biquad, % | at most 5 | model and extracted array | 0.20 at worst | section 8 |
| Re-calibration on request at tt, code step | at most 1 | extracted array, nominal | 0 | section 5 |
| Held cutoff after a supply step across 1.62 to 1.98 V, % (project row) | −1 to 1 | extracted array | +0.95 at worst (ss_cold) | section 4 |
| Controller setup and hold slack, ns, 5% derate | at least 0 | flow's routed layout | 0.10 at worst (hold, fast) | section 9 |
| Controller routing violations | 0 | flow's routed layout | 0 | section 9 |
| Variant: cutoff after calibration, 100 kHz range, kHz | 90 to 110 | schematic | 94.4 to 102.3 | section 11 |
| Variant: cutoff after calibration, 30 kHz range, kHz | 27 to 33 | schematic | 28.0 to 31.1 | section 11 |
| Variant: gain at twice the cutoff against 1 kHz, dB | −19.13 to −17.13 | schematic | −17.94 to −17.43 | section 11 |
| Variant: passband gain at 1 kHz, dB | −1 to 1 | schematic | −0.90 to −0.38 | section 11 |
| Variant: HD3 at 50 mVpp and a tenth of the cutoff, dBc | at most −40 | schematic | −48.4 at worst | section 11 |
| Variant: input noise, 1 Hz to the cutoff, µVrms | at most 200 | schematic | 68.3 (100 kHz), 42.7 (30 kHz) at worst | section 11 |
| Variant: done after power-good, µs | at most 100 | schematic | 88.9 at worst | section 11 |
| Variant: supply current at tt, µA | at most 15 (stretch 8) | schematic | 9.57 to 9.78 | section 11 |
| Variant: supply current during calibration, with controller, at tt, µA | at most 15 | schematic and flow's layout | 9.53 to 10.04 | section 11 |
| Variant: bias loop and integrator phase margins, degrees | at least 55 | schematic | 62.8 and 94.0 at worst | section 11 |
| Variant: start-up after vdd reaches 1.62 V, µs | at most 20 | schematic | 15.0 at worst | section 11 |
| Variant: model cutoff against the transistor filter, % | at most 5 | model and schematic | 0.70 at worst | section 11 |
| Variant: held cutoff after a supply step across 1.62 to 1.98 V, % | −1 to 1 | schematic | +1.05 at worst (ss_cold, 30 kHz range), on signoff/pending | section 11 |

Every channel row comes from the sign-off run, `signoff run
signoff/channel.toml`, as `make signoff` (the target that CI runs) makes it
on a clean clone of revision 4da2e67, with four mismatch samples a corner. Its table
(build/signoff/channel/) is the record, and the sign-off run in CI repeats
it. Every row is met but one. The unit current without mismatch misses the
design's own 1% row at ss_cold (−1.17%) and at ff_hot (+1.09%), and stands
on signoff/pending with the other open items. At ff_hot it moved past the
row when the filter was switched off during the calibration (failure note
15.3). The held cutoff after a supply step meets its 1% row at every
corner (+0.95% at worst, ss_cold). The stretch cutoff of 95 to 105 kHz
is missed at ss_cold (93.1 kHz) and at ff_hot (105.2 kHz). In that run the
planted faults were caught as follows: the bias loop's compensation
capacitor on the wrong node by the bias_pm row (27.8 to 45.4° over the
samples), C1 laid out with C2's square count by the model_fc row (35.3 to
36.3%), a missing gate contact in the array by LVS in the gm_array run
(which signs off with PASS), and the controller's logic fault by its own
bench (73,488 failures). The reference diode drawn at the unit pfet's
width cannot count as caught while the operating-point row that it aims at
fails without it, and stands on signoff/pending.

The variant's rows, at both ranges, come from `signoff run
signoff/channel3.toml` in the same `make signoff` on revision 4da2e67,
with four mismatch samples a corner and gm_array3 from its schematic,
since it is not drawn. Every row is met except the held cutoff after a
supply step, which misses its 1% in one sample (+1.05% at ss_cold, 30 kHz
range, sample 3) and stands on signoff/pending. The run caught the planted
bank of the wrong square count by the model3_fc row (32.4 to 33.1% at the
30 kHz range). The stretch supply current of 8 µA with the code held is
missed, and so are the stretch cutoffs at ss_cold (94.4 kHz at the 100 kHz
range, 27.97 kHz at the 30 kHz range).

The other records of the design are listed below. Each names the runs that
made its figures.

| Record | Contents |
|---|---|
| doc/datasheet.rst | The datasheet of the channel and, in its section 11, of the variant |
| doc/gm_array.rst | Layout of the transconductor array, its DRC, LVS and passband gain on the extracted array |
| doc/crossings.rst | Every block's short bench at the six crossed corners, nominal |
| doc/mismatch.rst | The calibrated cutoff over mismatch samples at tt, ss_cold, ff_hot and the two passive crossings (`make mismatch`) |
| doc/disturbances.rst | The code and cutoff under supply ripple, input tones, supply steps and a brown-out (`make disturbances`) |
| doc/model_records.rst | The cutoff over temperature and supply after a calibration at 27 C, and the code against the reference current, on the model (`make model-records`) |
| doc/cutoff_budget.rst | The terms of the calibrated cutoff at ss_cold, each from a short run, the cutoff at vcm over the corners and crossings, and what sets the drift after calibration |
| doc/common_mode.rst | The cutoff against the input common mode, and the load sizing |
| doc/design_review.rst | Review findings with their fixes and status |
| doc/failures.rst | Design failures met, with cause and fix |

## 3 Use

The tools below must be on the path. They are installed with the machine,
not by this project.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at the corners of each configuration in signoff/ (gm_array.toml, channel.toml and channel3.toml) and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending. |
| ngspice 45 | Circuit simulation, with d_cosim |
| Verilator | The controller's cosimulation library, built through ngspice's vlnggen |
| Magic, Netgen and KLayout | Extraction, LVS and DRC of the drawn array, run by `signoff` |
| Icarus Verilog 13 | The real-number model with sar_ctrl, and the controller's own benches |
| OpenROAD-flow-scripts under $FLOW_HOME, with OpenROAD and Yosys | The controller through the sky130_fd_sc_hd flow (ctrl_flow) |
| Python 3 with NumPy, pytest and the klayout module | Bench scripts, measurements, the array's layout script and tests |
| matplotlib | The datasheet's curves (`make plots`), outside CI |

The main job runs the whole channel at the typical corner:

```
make channel
```

`make channel CORNER=ss_cold` runs another corner, and
`make bench BENCH=bias_loop` runs one bench. `make layout` draws the array
into build/gds, and `make picture` redraws its committed picture. The long
design runs are `make mismatch` (30 samples of the calibration at tt,
ss_cold and ff_hot and at the passive crossings ss_cold_rc_low and
ff_hot_rc_high, written to doc/mismatch.rst with the run's wall time),
`make crossings` (every block's short bench at the crossed corners) and
`make disturbances` (supply and input disturbances of the calibration,
written to doc/disturbances.rst). On the
model, `make model-records` writes doc/model_records.rst, and
`make model-params` renews model/params_tt.txt, the parameters of the
controller's logic benches. `make flow` takes the controller through the
OpenROAD flow into build/flow, and `make plots RUN=FOLDER RUN3=FOLDER`
draws the datasheet's curves from the output folders of sign-off runs of
the channel and the variant. `make signoff` signs off every configuration
in signoff/ at once, each with its log in build/signoff/logs. The tests and
the whole sign-off run with:

```
make test
```
