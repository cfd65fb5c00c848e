# ---------------------------------------------------------------------------
# integrator.py    phase margins of the calibration integrators
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import band_phase_margin, return_ratio
from measure.ngspice import MeasureError, column, read_table
from measure.post import print_margins, run, run_folder

CODES = [0, 32, 63]
STATES = ["a", "b"]
BREAKS = ["p", "m", "dm", "cm"]
CASES = [f"c{code}_{state}_{where}" for code in CODES for state in STATES for where in BREAKS]


def loop_gain(folder, case):
    voltage = read_table(folder / f"loop_{case}_v.txt")
    current = read_table(folder / f"loop_{case}_i.txt")
    freq = column(voltage, "frequency")
    if not np.array_equal(freq, column(current, "frequency")):
        raise MeasureError(f"loop_{case}: the voltage and current runs have different sweeps")
    ratio = return_ratio(column(voltage, "vx"), column(voltage, "vy"),
                         column(current, "ix"), column(current, "iy"))
    return freq, ratio


def main():
    folder = run_folder()

    margins = {f"pm_{case}_deg": band_phase_margin(*loop_gain(folder, case)) for case in CASES}
    print_margins(margins)


if __name__ == "__main__":
    run("integrator", main)
