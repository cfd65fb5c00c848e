# ---------------------------------------------------------------------------
# startup_cases.py   writes the start-up bench's known-answer records
# ---------------------------------------------------------------------------
# Run from this folder: python3 startup_cases.py
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
STEP = 0.1e-6
STOP = 61e-6
COLUMNS = ["v(vsrc)", "v(vddf)", "v(vcm)", "v(xreg.rep)", "v(clk)", "v(cal_en)", "i(viu)", "i(vprobe)"]

# operating point of the records
VCM = 0.41
VDDF = 1.2
REP_OFFSET = 0.2e-3
UNIT = 40e-9
DAC = 40.2e-9


def record(name, supply=1.8, enable_edge=2, rep_tau=2e-6, unit_tau=3e-6, rep_shift=0.0, unit_scale=1.0,
           dead=False, vddf_tau=1e-6, vcm_tau=1e-6):
    """A 1 us supply ramp, and rails that leave zero at 1 us with the given time constants."""
    time = np.round(np.arange(0, STOP + STEP / 2, STEP), 12)
    source = np.minimum(time / 1e-6, 1.0) * supply
    clock = np.where(np.mod(time + 1e-12, 1e-6) < 0.5e-6, supply, 0.0)
    clock[0] = 0.0
    enable = np.where(time >= enable_edge * 1e-6, source, 0.0)

    after = np.maximum(time - 1e-6, 0)
    vcm = VCM * np.where(time > 1e-6, 1 - np.exp(-after / vcm_tau), 0)
    rep = vcm + np.where(time > 1e-6, REP_OFFSET + rep_shift - 50e-3 * np.exp(-after / rep_tau), 0)
    unit = np.where(time > 1e-6, UNIT * unit_scale * (1 - np.exp(-after / unit_tau)), 0)
    dac = np.where(time > 1e-6, DAC, 0)
    vddf = VDDF * np.where(time > 1e-6, 1 - np.exp(-after / vddf_tau), 0)
    if dead:
        vcm = rep = unit = dac = vddf = np.zeros_like(time)

    columns = [source, vddf, vcm, rep, clock, enable, dac, unit]
    lines = [" time           " + "".join(f"{name:<15}" for name in COLUMNS)]
    for row in zip(time, *columns):
        lines.append(" " + "".join(f"{value: .7e} " for value in row))
    (HERE / name).write_text("\n".join(lines) + "\n")


def points(name, nominal_rep=VCM + 0.05e-3, nominal_unit=40.1e-9, nominal_dac=40.0e-9):
    """The sample's operating point, at the records' final state, and the one without mismatch."""
    lines = [f"sample_rep_v = {VCM + REP_OFFSET:.7e}", f"sample_vcm_v = {VCM:.7e}",
             f"sample_vddf_v = {VDDF:.7e}", f"sample_dac_a = {DAC:.7e}", f"sample_unit_a = {UNIT:.7e}",
             f"nominal_rep_v = {nominal_rep:.7e}", f"nominal_vcm_v = {VCM:.7e}", f"nominal_vddf_v = {VDDF:.7e}",
             f"nominal_dac_a = {nominal_dac:.7e}", f"nominal_unit_a = {nominal_unit:.7e}"]
    (HERE / name).write_text("\n".join(lines) + "\n")


def garble(source, name, line, old, new):
    """A copy of a record with one value made unreadable."""
    lines = (HERE / source).read_text().split("\n")
    if old not in lines[line]:
        raise SystemExit(f"{source}:{line + 1}: no '{old}' to garble")
    lines[line] = lines[line].replace(old, new, 1)
    (HERE / name).write_text("\n".join(lines))


if __name__ == "__main__":
    record("startup_settled.txt")
    record("startup_rep_slow.txt", rep_tau=4e-6, unit_tau=1e-6)
    record("startup_supply_low.txt", supply=1.62)
    record("startup_vddf_slow.txt", vddf_tau=2e-6)
    record("startup_vcm_slow.txt", vcm_tau=3e-6)
    record("startup_rep_off.txt", rep_shift=2e-3)
    record("startup_unit_off.txt", unit_scale=1.03)
    record("startup_dead.txt", dead=True)
    record("startup_early_enable.txt", enable_edge=1)
    points("startup_op.txt")
    points("startup_op_rep_off.txt", nominal_rep=VCM + 2e-3)
    points("startup_op_unit_off.txt", nominal_unit=1.03 * 40.0e-9)
    points("startup_op_dead.txt", nominal_rep=0.0, nominal_unit=0.0, nominal_dac=0.0)
    garble("startup_settled.txt", "startup_garbled.txt", 300, "1.2000000e+00", "1.200000xe+00")
    garble("startup_op.txt", "startup_op_garbled.txt", 9, "4.0100000e-08", "4.01000#0e-08")
