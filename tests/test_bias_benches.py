# ---------------------------------------------------------------------------
# test_bias_benches.py   known answers for the bias bench post scripts
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from measure.ngspice import read_values
from postrun import run_post

CASES = Path(__file__).parent / "cases"
LOOP_CASES = ["c0", "c32", "c63", "c0_cal", "c32_cal", "c63_cal"]

# one pole at 1 kHz, gain 150, second pole at 1 MHz or 150 kHz
WIDE_DEG = 81.95
NARROW_DEG = 52.31


def loop_folder(folder, files):
    for case, name in zip(LOOP_CASES, files):
        shutil.copy(CASES / name, folder / f"loop_{case}.txt")
    return folder


# ---------------------------------------------------------------------------
# Loop phase margin
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("narrow", [0, 5])
def test_loop_takes_smallest_margin(tmp_path, narrow):
    files = ["bias_loop_wide.txt"] * 6
    files[narrow] = "bias_loop_narrow.txt"
    result = run_post("bias_loop.py", loop_folder(tmp_path, files))
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["pm_deg"] == pytest.approx(NARROW_DEG, abs=0.5)
    for index, case in enumerate(LOOP_CASES):
        expected = NARROW_DEG if index == narrow else WIDE_DEG
        assert values[f"pm_{case}_deg"] == pytest.approx(expected, abs=0.5)


def test_loop_refuses_positive_feedback(tmp_path):
    files = ["bias_loop_wide.txt"] * 5 + ["bias_loop_inverted.txt"]
    result = run_post("bias_loop.py", loop_folder(tmp_path, files))
    assert result.returncode != 0
    assert "negative feedback" in result.stderr
    assert "pm_deg" not in result.stdout


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_loop_refuses_bad_input(tmp_path, broken):
    files = ["bias_loop_wide.txt"] * 6
    if broken == "garbled":
        files[2] = "bias_loop_garbled.txt"
    loop_folder(tmp_path, files)
    if broken == "missing":
        (tmp_path / "loop_c63_cal.txt").unlink()
    result = run_post("bias_loop.py", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("bias_loop:")
    assert "pm_deg" not in result.stdout


def test_loop_needs_run_folder():
    result = run_post("bias_loop.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ---------------------------------------------------------------------------
# Start-up time
# ---------------------------------------------------------------------------
# A 1.8 V supply reaches 1.62 V at 0.9 us and the rails rise from 1 us with time
# constants of 1 and 2 us, so they enter the 1% band 4.61 and 9.21 us later. A
# supply that ends on 1.62 V starts the clock at 1 us, and its 3 us rail takes
# 13.82 us.
@pytest.mark.parametrize("name, vddf_us, vcm_us, start_us", [
    ("startup_rail_slow.txt", 9.31, 4.71, 9.31),
    ("startup_vcm_slow.txt", 4.71, 9.31, 9.31),
    ("startup_supply_low.txt", 13.82, 4.61, 13.82),
])
def test_startup_takes_slower_rail(tmp_path, name, vddf_us, vcm_us, start_us):
    shutil.copy(CASES / name, tmp_path / "startup.txt")
    result = run_post("startup.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["t_vddf_us"] == pytest.approx(vddf_us, abs=0.1)
    assert values["t_vcm_us"] == pytest.approx(vcm_us, abs=0.1)
    assert values["t_start_us"] == pytest.approx(start_us, abs=0.1)


# The 1.8 V supply passes the 1.55 V power-good level at 0.861 us, the supply
# that ends on 1.62 V at 0.957 us, and the controller's wait ends 28 us later.
@pytest.mark.parametrize("name, after_pg_us", [
    ("startup_rail_slow.txt", 9.35),
    ("startup_vcm_slow.txt", 9.35),
    ("startup_supply_low.txt", 13.86),
])
def test_startup_margin_to_wait(tmp_path, name, after_pg_us):
    shutil.copy(CASES / name, tmp_path / "startup.txt")
    result = run_post("startup.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["t_settled_after_pg_us"] == pytest.approx(after_pg_us, abs=0.1)
    assert values["wait_margin_us"] == pytest.approx(28 - after_pg_us, abs=0.1)


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_startup_refuses_bad_input(tmp_path, broken):
    if broken == "garbled":
        shutil.copy(CASES / "startup_garbled.txt", tmp_path / "startup.txt")
    result = run_post("startup.py", tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("startup:")
    assert "t_start_us" not in result.stdout


def test_startup_needs_run_folder():
    result = run_post("startup.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
