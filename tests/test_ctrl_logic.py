# ---------------------------------------------------------------------------
# test_ctrl_logic.py   counts and runs of the controller's Icarus benches
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from measure.icarus import read_counts, simulate
from measure.ngspice import MeasureError, read_values
from postrun import run_post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
RESET_BENCH = ROOT / "benches" / "ctrl_reset_tb.sv"

RESET_FIGURES = ["unknown_outputs", "outputs_checked"]
BENCH_FIGURES = ["failures", "checks", "cases", "requests", "cases_near_half"]


def counts_of(case, names):
    return read_counts((CASES / case).read_text(), names)


# ---------------------------------------------------------------------------
# Reading the counts
# ---------------------------------------------------------------------------
def test_counts_of_a_clean_reset_test():
    assert counts_of("ctrl_reset_clean.log", RESET_FIGURES) == {
        "unknown_outputs": 0, "outputs_checked": 420331}


def test_counts_of_unknown_outputs():
    assert counts_of("ctrl_reset_unknown.log", RESET_FIGURES) == {
        "unknown_outputs": 2, "outputs_checked": 7315}


def test_counts_of_a_failing_bench():
    assert counts_of("ctrl_bench_failing.log", BENCH_FIGURES) == {
        "failures": 3, "checks": 1592420, "cases": 2232, "requests": 140, "cases_near_half": 284}


@pytest.mark.parametrize("case, message", [
    ("ctrl_reset_garbled.log", "not a count"),
    ("ctrl_bench_cut.log", "did not finish"),
    ("ctrl_bench_twice.log", "printed twice"),
])
def test_counts_refuse_bad_logs(case, message):
    names = RESET_FIGURES if case.startswith("ctrl_reset") else BENCH_FIGURES
    with pytest.raises(MeasureError, match=message):
        counts_of(case, names)


def test_counts_refuse_a_bench_that_checked_nothing():
    assert counts_of("ctrl_reset_nothing.log", RESET_FIGURES)["outputs_checked"] == 0
    with pytest.raises(MeasureError, match="checked nothing"):
        read_counts((CASES / "ctrl_reset_nothing.log").read_text(), RESET_FIGURES, nonzero=["outputs_checked"])


def test_counts_refuse_a_missing_line():
    text = (CASES / "ctrl_reset_clean.log").read_text().replace("outputs_checked = 420331\n", "")
    with pytest.raises(MeasureError, match="no line for outputs_checked"):
        read_counts(text, RESET_FIGURES)


# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------
def test_simulate_returns_the_log(tmp_path):
    log = simulate("finished", [CASES / "ctrl_finished.sv"], tmp_path)
    assert read_counts(log, ["failures", "checks"]) == {"failures": 4, "checks": 10}


@pytest.mark.parametrize("source, message", [
    ("ctrl_broken.sv", "iverilog failed"),
    ("ctrl_fatal.sv", "vvp exited 1"),
])
def test_simulate_refuses_a_failed_run(tmp_path, source, message):
    with pytest.raises(MeasureError, match=message):
        simulate("broken", [CASES / source], tmp_path)


def test_simulate_needs_icarus(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog is not on the PATH"):
        simulate("finished", [CASES / "ctrl_finished.sv"], tmp_path)


# ---------------------------------------------------------------------------
# Reset test on the controller and on a wrong reset value
# ---------------------------------------------------------------------------
def test_reset_script_on_the_controller(tmp_path):
    result = run_post("ctrl_reset.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["unknown_outputs"] == 0
    assert values["outputs_checked"] > 0


def test_reset_script_needs_a_run_folder():
    result = run_post("ctrl_reset.py", None)
    assert result.returncode != 0
    assert result.stderr.startswith("ctrl_reset:")
    assert "unknown_outputs" not in result.stdout


# Code reset to 0 instead of 32 leaves every other output right, so every
# report names code[5].
def test_reset_test_sees_a_wrong_reset_code(tmp_path):
    source = RTL.read_text()
    assert "code      <= 6'b100000;" in source
    wrong = tmp_path / "sar_ctrl.sv"
    wrong.write_text(source.replace("code      <= 6'b100000;", "code      <= 6'b000000;"))
    log = simulate("wrong_code", [RESET_BENCH, wrong], tmp_path)
    counts = read_counts(log, RESET_FIGURES)
    assert counts["unknown_outputs"] > 0
    reported = [line for line in log.splitlines() if line.startswith("case ")]
    assert reported and all("code[5] is 0 with pg low" in line or "code[5] is 0 at the end of the low" in line
                            for line in reported)
