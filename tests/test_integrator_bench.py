# ---------------------------------------------------------------------------
# test_integrator_bench.py   known answers for the integrator post script
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from measure.ngspice import read_values
from postrun import run_post

CASES = Path(__file__).parent / "cases"
LOOPS = [f"c{code}_{state}_{where}" for code in (0, 32, 63) for state in "ab"
         for where in ("p", "m", "dm", "cm")]

# Gain 5 with a leak corner at 1 kHz, a pole at 10 kHz and a second pole at
# 10 MHz (wide) or 20 kHz (narrow), opened at a node loaded by 4 pF of gate
# against 20 pF and 35 nS. The wide loop rises through 1 at 204 Hz with
# 102.7 degrees and falls through it at 49 kHz with 102.4 degrees.
WIDE_DEG = 102.43
NARROW_DEG = 57.96


def loop_folder(folder, stems):
    for loop, stem in zip(LOOPS, stems):
        for run in ("v", "i"):
            shutil.copy(CASES / f"integrator_{stem}_{run}.txt", folder / f"loop_{loop}_{run}.txt")
    return folder


@pytest.mark.parametrize("narrow", [0, 13, 23])
def test_takes_smallest_margin(tmp_path, narrow):
    stems = ["wide"] * len(LOOPS)
    stems[narrow] = "narrow"
    result = run_post("integrator.py", loop_folder(tmp_path, stems))
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["pm_deg"] == pytest.approx(NARROW_DEG, abs=0.5)
    for index, loop in enumerate(LOOPS):
        expected = NARROW_DEG if index == narrow else WIDE_DEG
        assert values[f"pm_{loop}_deg"] == pytest.approx(expected, abs=0.5)


def test_refuses_positive_feedback(tmp_path):
    stems = ["wide"] * (len(LOOPS) - 1) + ["inverted"]
    result = run_post("integrator.py", loop_folder(tmp_path, stems))
    assert result.returncode != 0
    assert "negative feedback" in result.stderr
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("broken", ["missing", "garbled", "short"])
def test_refuses_bad_input(tmp_path, broken):
    loop_folder(tmp_path, ["wide"] * len(LOOPS))
    target = tmp_path / "loop_c63_b_cm_i.txt"
    if broken == "missing":
        target.unlink()
    elif broken == "garbled":
        shutil.copy(CASES / "integrator_garbled_v.txt", tmp_path / "loop_c32_a_dm_v.txt")
    else:
        target.write_text("\n".join(target.read_text().splitlines()[:-5]) + "\n")
    result = run_post("integrator.py", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("integrator:")
    assert "pm_deg" not in result.stdout


def test_needs_run_folder():
    result = run_post("integrator.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
