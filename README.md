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

Every figure in the table below comes from the schematic: every block as
transistors with estimated wire loads, the controller cosimulated, and the
transconductor array not yet drawn. They were made on revision 2f313df, before
the array was drawn. Each column was made by one run of the named bench at one
corner with `signoff sim signoff/channel.toml BENCH --corner CORNER`. For the channel
such a run holds the nominal circuit and four mismatch samples with fixed
seeds, and the range over those five runs is given. For bias_loop and
startup it holds the four mismatch samples, and for drift the nominal
circuit alone. The filter figures are the worst of
three input common-mode cases (vcm − 3 mV, vcm and vcm + 3 mV). The
sign-off run in CI repeats them, and its table (build/signoff/channel/) is the
record.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Calibrates and filters (channel) | 1 | 1 in 5 of 5 runs | 1 in 5 of 5 runs | 1 in 5 of 5 runs |
| Cutoff after calibration, kHz (channel) | 90 to 110 | 95.7 to 102.4 | 91.5 to 102.9 | 96.3 to 98.3 |
| Cutoff at the reset code, kHz (channel) | reported | 92.8 to 106.6 | 69.3 to 84.6 | 115.8 to 128.5 |
| Code reached (channel) | | 27 to 35 | 41 to 56 | 16 to 21 |
| Done after power-good, µs (channel) | at most 100 | 80.9 | 80.9 | 80.7 |
| Supply current, code held, µA (channel) | at most 15 (stretch 8) | 5.04 to 5.15 | 4.7 to 4.9 | 5.0 to 5.1 |
| Passband gain at 1 kHz, dB (channel) | −1 to 1 | −0.32 to 0.12 | −0.44 to 0.38 | −0.22 to −0.08 |
| HD3 at 50 mVpp and 10 kHz, dBc (channel) | at most −40 | −59.7 to −57.2 | −53.0 to −50.2 | −60.4 to −59.1 |
| Input noise, 1 to 100 kHz, µVrms (channel, .noise estimate) | at most 200 | 40.1 to 41.3 | 34.5 to 36.8 | 45.8 to 46.5 |
| Cutoff drift after calibration at 27 C, % (drift, nominal only) | reported | | −11.3 | +6.2 |
| Bias loop phase margin, degrees (bias_loop) | at least 55 | 75.1 to 78.7 | 73.6 to 78.1 | 73.4 to 76.6 |
| Start-up after vdd reaches 1.62 V, µs, 1 µs ramp (startup) | at most 20 | 6.8 to 7.0 | 10.4 to 15.1 | 6.5 to 6.7 |
| Start-up after vdd reaches 1.62 V, µs, 100 µs ramp (startup) | at most 20 | 0 | 1.4 to 2.1 | 0 |

The supply current limit holds at the typical corner only, and the other
columns are given for information. A start-up of 0 µs means that vddf and
vcm had settled before vdd reached 1.62 V. The stretch row for the cutoff
(95 to 105 kHz) is missed at ss_cold. The rows of the real-number model, the
controller's own benches are not built yet, and stand in signoff/pending
with their reasons. One channel run takes about 3.9
CPU-minutes at tt, most of it in the 90 µs calibration transient.

The calibration front end was run alone with `make frontend` (the bench
cal_frontend of benches/design.toml, nominal circuit) at each corner. The
balance lies at code 32.7 at tt, 50.2 at ss_cold and 20.1 at ff_hot, and one
LSB integrates to 4.8, 4.2 and 5.1 mV at the comparator, with the right sign,
against the 9 mV that the design review asks (see doc/design_review.rst).

The transconductor array is now drawn (doc/gm_array.rst), and the channel
benches run on its extracted netlist, with the array's estimated wire loads
removed. On the extracted array, one channel run at tt without mismatch
(`signoff sim signoff/channel.toml channel --corner tt --samples 0`, made
while the array was drawn, on a revision between 2f3242e and 8102325) calibrated to code 32, with a cutoff of 96.7 to 99.6 kHz over the
three common-mode cases, done after 80.9 µs, a gain of −0.25 dB at worst,
HD3 of −58.6 dBc, 40.6 µVrms of noise and 5.14 µA. The sign-off run of
signoff/gm_array.toml on the same revision gave the array's passband gain at
1 kHz (extracted array, schematic bias, four samples a corner) as −0.35 to
−0.09 dB at tt, −0.37 to +0.03 dB at ss_cold and −0.33 to −0.13 dB at ff_hot.
Every other corner of the channel on the extracted array is judged by the
sign-off run in CI alone.

Without mismatch, the bias loop and start-up benches were also run at the
crossed corners of benches/crossings.toml (revision b8a2515, schematic). The
worst phase margin there is 62.8° (ss, 1.62 V, −40 C, res and cap low). The
longest settling of vddf and vcm after power-good is 10.6 µs (ss_cold, 1 µs
ramp), which leaves 17.4 µs before the controller's start-up wait ends.

## 3 Use

The tools below must be on the path. They are installed with the machine,
not by this project.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. It runs every bench at the corners of signoff/channel.toml and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on the pending list, signoff/pending. |
| ngspice 45 | Circuit simulation, with d_cosim |
| Verilator | The controller's cosimulation library, built through ngspice's vlnggen |
| Python 3 with NumPy and pytest | Bench scripts, measurements and tests |

The main job runs the whole channel at the typical corner:

```
make channel
```

`make channel CORNER=ss_cold` runs another corner, and
`make bench BENCH=bias_loop` runs one bench. The tests and the whole
sign-off run with:

```
make test
```
