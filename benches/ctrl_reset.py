# ---------------------------------------------------------------------------
# ctrl_reset.py    Icarus reset test of the calibration controller
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.icarus import read_counts, simulate
from measure.post import run, run_folder

SOURCES = [ROOT / "benches" / "ctrl_reset_tb.sv", ROOT / "rtl" / "sar_ctrl.sv"]
FIGURES = ["unknown_outputs", "outputs_checked"]


def main():
    log = simulate("ctrl_reset", SOURCES, run_folder(), top="ctrl_reset_tb")
    counts = read_counts(log, FIGURES, nonzero=["outputs_checked"])

    for line in log.splitlines():
        if line.startswith("case "):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")


if __name__ == "__main__":
    run("ctrl_reset", main)
