# ---------------------------------------------------------------------------
# bias_loop.py     phase margins of the bias regulator loop
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import phase_margin
from measure.ngspice import column, read_table
from measure.post import print_margins, run, run_folder

CASES = ["c0", "c32", "c63", "c0_cal", "c32_cal", "c63_cal"]


def main():
    folder = run_folder()

    margins = {}
    for case in CASES:
        table = read_table(folder / f"loop_{case}.txt")
        margins[f"pm_{case}_deg"] = phase_margin(column(table, "frequency"), column(table, "rr"))

    print_margins(margins)


if __name__ == "__main__":
    run("bias_loop", main)
