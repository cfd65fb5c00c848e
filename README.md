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

Each analog block is one hand-written SPICE subcircuit under cells/, except
gm_cell, gm_array and biquad, which scripts/netlists.py types out. The
controller is synthesisable SystemVerilog in rtl/sar_ctrl.sv.

## 2 Results

RESULTS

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
