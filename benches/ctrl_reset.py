# ---------------------------------------------------------------------------
# ctrl_reset.py    Icarus reset test of the calibration controller
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.icarus import print_counts
from measure.post import run, run_folder

SOURCES = [ROOT / "benches" / "ctrl_reset_tb.sv", ROOT / "rtl" / "sar_ctrl.sv"]
FIGURES = ["unknown_outputs", "outputs_checked"]


def main():
    print_counts("ctrl_reset", SOURCES, run_folder(), FIGURES, ["outputs_checked"], "case ", top="ctrl_reset_tb")


if __name__ == "__main__":
    run("ctrl_reset", main)
