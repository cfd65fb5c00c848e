# ---------------------------------------------------------------------------
# startup.py       bias settling time after the supply ramp
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import first_rise, last_outside
from measure.ngspice import column, read_table
from measure.post import run, run_folder

SUPPLY_MIN = 1.62
SUPPLY_SLACK = 1e-4
BAND = 0.01

# controller start-up wait after power-good
PG_VOLTS = 1.55
CLOCK_US = 1.0
WAIT_US = (2 + 26) * CLOCK_US


def main():
    folder = run_folder()

    table = read_table(folder / "startup.txt")
    time = column(table, "time")

    # The clock starts on the source ahead of its resistance, because at a 1.62 V
    # corner the loaded pin never quite gets there. The slack keeps a source that
    # ends exactly on 1.62 V from missing the crossing.
    source = column(table, "v(vsrc)")
    supply_up = first_rise(time, source, min(SUPPLY_MIN, source[-1]) - SUPPLY_SLACK)
    power_good = first_rise(time, source, min(PG_VOLTS, source[-1]) - SUPPLY_SLACK)

    # The final value is the last sample, so the run must be long enough to settle.
    settled = {}
    final = {}
    for name in ("vddf", "vcm"):
        values = column(table, f"v({name})")
        final[name] = values[-1]
        settled[name] = last_outside(time, values, final[name], BAND)

    # A rail already inside its band when the supply passes 1.62 V counts as zero.
    delays = {name: max(0.0, (at - supply_up) * 1e6) for name, at in settled.items()}
    print(f"t_vddf_us = {delays['vddf']:.3f}")
    print(f"t_vcm_us = {delays['vcm']:.3f}")
    print(f"t_start_us = {max(delays.values()):.3f}")

    # The first decision resets the integrators after the synchroniser and the
    # wait, so both rails must have settled by then. The earliest end of the
    # wait is taken, with pg rising just before a clock edge.
    after_pg = max(0.0, (max(settled.values()) - power_good) * 1e6)
    print(f"t_settled_after_pg_us = {after_pg:.3f}")
    print(f"wait_margin_us = {WAIT_US - after_pg:.3f}")
    print(f"vddf_final_v = {final['vddf']:.4f}")
    print(f"vcm_final_v = {final['vcm']:.4f}")


if __name__ == "__main__":
    run("startup", main)
