# ---------------------------------------------------------------------------
# ctrl_bench.py    controller searches around the channel model
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.icarus import print_counts
from measure.post import run, run_folder

MODEL = ROOT / "model" / "aaf_core_model.sv"
PARAMETERS = ROOT / "model" / "params_tt.txt"
SOURCES = [ROOT / "benches" / "ctrl_bench_tb.sv", MODEL, ROOT / "rtl" / "sar_ctrl.sv"]
FIGURES = ["failures", "checks", "cases", "requests", "cases_near_half"]


def main():
    print_counts("ctrl_bench", SOURCES, run_folder(), FIGURES, ["checks"], "fail:",
                 [f"+model_params={PARAMETERS}"], top="ctrl_bench_tb")


if __name__ == "__main__":
    run("ctrl_bench", main)
