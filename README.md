# chukar-tune

chukar-tune is a self-tuning anti-alias channel for SKY130: a fully
differential 100 kHz second-order Butterworth gm-C low-pass filter that
calibrates its own cutoff once at power-up. Its four transconductors are Nauta
cells built from unit inverters in weak to moderate inversion, whose PMOS
sources sit on a regulated rail (vddf). A constant-gm loop adapted to
inverters sets that rail so that every unit inverter with its input at vcm
carries the DAC current. A 6-bit current DAC scales a PTAT reference, and a
successive-approximation controller searches its code until a replica
transconductor's current balances a switched capacitor clocked at 1 MHz. The
comparison is made in two chopped unit-inverter integrators and judged by a
StrongARM comparator. The calibrated cutoff then rests on a capacitor ratio
and the clock.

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
   clk, pg ►   done, cal_en, phi_clk, int_rst, chop, strobe ►
```

Each analog block is one SPICE subcircuit under cells/. bias_reg, clkgen,
strongarm, inv_unit and aaf_core are hand-written. The regular netlists are
typed out by scripts and committed beside them: gm_cell, gm_array and biquad
by scripts/netlists.py, idac6 by scripts/idac6.py, and cal_sc and cal_int by
scripts/cal_netlists.py. The controller is synthesisable SystemVerilog in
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
| iptat | in | PTAT reference, 40 nA at 27 C, drawn out of the pin |
| code5 to code0 | in | DAC code from sar_ctrl, reset value 32 |
| cal_en | in | Powers the calibration front end |
| phi_clk | in | Gated 1 MHz calibration clock |
| int_rst, chop, strobe | in | Integrator reset, chopper phase, comparator clock |
| comp | out | Comparator decision, high when the replica's Gm is below 2·fclk·Cs |

## 2 Results

The table below comes from one sign-off run, `signoff run signoff/channel.toml
-j 4` on revision 524c2c8. The transconductor array (gm_array, with the four
gm_cells and the replica) is simulated from its extracted layout, and every
other block from its schematic with estimated wire loads, with the
controller cosimulated. The run's own table labels these rows "on the
schematic", although its gm_array netlist is the extraction made by Magic
(build/signoff/channel/netlists/gm_array.spice), and this stands on
signoff/pending as a tool row. For the channel each corner holds four
mismatch samples with fixed seeds, and the range over them is given. For
bias_loop and startup it holds the same four samples, and for drift the
nominal circuit alone. The filter figures are the worst of three input
common-mode cases (vcm − 3 mV, vcm and vcm + 3 mV). The sign-off run in CI
repeats them, and its table (build/signoff/channel/) is the record. In the
Source column, "extracted array" means gm_array from its extracted layout
and every other block from the schematic.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Calibrates and filters (channel) | 1 | extracted array | 1 in 4 of 4 samples | 1 in 4 of 4 samples | 1 in 4 of 4 samples |
| Cutoff after calibration, kHz (channel) | 90 to 110 | extracted array | 96.8 to 102.6 | 94.7 to 101.6 | 96.5 to 101.9 |
| Cutoff at the reset code, kHz (channel) | reported | extracted array | 95.2 to 101.8 | 74.3 to 82.4 | 115.8 to 121.6 |
| Code reached (channel) | | extracted array | 29 to 37 | 43 to 56 | 18 to 24 |
| Done after power-good, µs (channel) | at most 100 | extracted array | 80.9 | 80.9 | 80.7 |
| Supply current, code held, µA (channel) | at most 15 (stretch 8) | extracted array | 6.45 to 6.66 | | |
| Passband gain at 1 kHz, dB (channel) | −1 to 1 | extracted array | −0.32 to −0.19 | −0.44 to 0.36 | −0.29 to −0.17 |
| HD3 at 50 mVpp and 10 kHz, dBc (channel) | at most −40 | extracted array | −57.5 to −56.8 | −51.2 to −50.0 | −59.6 to −59.2 |
| Input noise, 1 to 100 kHz, µVrms (channel, .noise estimate) | at most 200 | extracted array | 44.3 to 46.4 | 38.4 to 40.9 | 50.2 to 52.1 |
| Cutoff drift after calibration at 27 C, % (drift, nominal only) | reported | extracted array | | −10.2 | +6.3 |
| Bias loop phase margin, degrees (bias_loop) | at least 55 | extracted array | 76.0 to 78.7 | 75.8 to 79.0 | 72.9 to 75.4 |
| Start-up after vdd reaches 1.62 V, µs, 1 µs and 100 µs ramps (startup) | at most 20 | extracted array | 0 to 6.7 | 0.2 to 13.8 | 0 to 6.6 |

The supply current limit holds at the typical corner only. A start-up of 0 µs
means that vddf and vcm had settled before vdd reached 1.62 V. The stretch row for the cutoff (95 to 105 kHz) is missed at ss_cold, and the supply current meets its 8 µA stretch. The
rows of the real-number model and the controller's own benches are not
built yet, and stand in signoff/pending with their reasons. The spec stage of the channel's sign-off run took 14 minutes in CI on
revision 84e90e0, most of it in the 90 µs calibration transients.

The other records of the design are listed below. Each names the runs that
made its figures.

| Record | Contents |
|---|---|
| doc/gm_array.rst | Layout of the transconductor array, its DRC, LVS and passband gain on the extracted array |
| doc/crossings.rst | Every block's short bench at the six crossed corners, nominal |
| doc/mismatch.rst | The calibrated cutoff over 30 mismatch samples at tt, ss_cold and ff_hot (`make mismatch`) |
| doc/cutoff_budget.rst | The terms of the calibrated cutoff at ss_cold, each from a short run |
| doc/common_mode.rst | The cutoff against the input common mode, and the load sizing |
| doc/design_review.rst | Review findings with their fixes and status |
| doc/failures.rst | Design failures met, with cause and fix |

Over 30 mismatch samples a corner (doc/mismatch.rst, revision 774ba65,
extracted array) every sample calibrates and meets the cutoff row. Mean ± 3σ
of the cutoff is 93.9 to 106.2 kHz at tt, 89.85 to 104.25 kHz at ss_cold and
93.4 to 105.0 kHz at ff_hot, so the goal of 90 to 110 kHz at 3σ is missed at
ss_cold by 0.15 kHz, because the nominal cutoff there sits 1.5% low. That
goal and the nominal cutoff's spread over the corners stand on
signoff/pending. The planted bias-loop fault (bias_cc_on_gate) is caught by
the bias_pm row, and the planted layout fault of the array by LVS.

## 3 Use

The tools below must be on the path. They are installed with the machine,
not by this project.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at the corners of signoff/channel.toml and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending. |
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
design runs are `make mismatch` (30 samples of the calibration at three
corners, written to doc/mismatch.rst, about 100 minutes on 8 cores) and
`make crossings` (every block's short bench at the crossed corners). The
tests and the whole sign-off run with:

```
make test
```
