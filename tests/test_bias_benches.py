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
# Start-up to the operating point
# ---------------------------------------------------------------------------
# Records from tests/cases/startup_cases.py. A 1.8 V supply reaches 1.62 V at
# 0.9 us. From 1 us, vddf and vcm rise to 1.2 V and 0.41 V with a time
# constant of 1 us unless given, and enter their 10 mV bands ln 120 and
# ln 41 time constants later. The DAC gives 40.2 nA, rep - vcm settles from
# -50 mV onto its operating value with a time constant of 2 us and the unit
# current from zero to 40 nA with 3 us. They enter their bands of 1 mV and
# 1% of the DAC current 2 ln 50 and 3 ln 99.5 us later. A supply that ends on
# 1.62 V starts the clock at 1 us. Samples are 0.1 us apart.
def startup_folder(folder, record, points="startup_op.txt"):
    if record:
        shutil.copy(CASES / record, folder / "startup.txt")
    if points:
        shutil.copy(CASES / points, folder / "startup_op.txt")
    return folder


@pytest.mark.parametrize("record, vddf_us, vcm_us", [
    ("startup_settled.txt", 4.90, 3.90),
    ("startup_vddf_slow.txt", 9.70, 3.90),
    ("startup_vcm_slow.txt", 4.90, 11.30),
    ("startup_supply_low.txt", 4.80, 3.80),
])
def test_startup_takes_slower_rail(tmp_path, record, vddf_us, vcm_us):
    result = run_post("startup.py", startup_folder(tmp_path, record))
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["t_vddf_us"] == pytest.approx(vddf_us, abs=0.11)
    assert values["t_vcm_us"] == pytest.approx(vcm_us, abs=0.11)
    assert values["t_start_us"] == pytest.approx(max(vddf_us, vcm_us), abs=0.11)


@pytest.mark.parametrize("record, rep_us, unit_us", [
    ("startup_settled.txt", 7.92, 13.90),
    ("startup_rep_slow.txt", 15.75, 4.70),
    ("startup_supply_low.txt", 7.82, 13.80),
])
def test_startup_reports_tight_bands(tmp_path, record, rep_us, unit_us):
    result = run_post("startup.py", startup_folder(tmp_path, record))
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["t_rep_us"] == pytest.approx(rep_us, abs=0.11)
    assert values["t_unit_us"] == pytest.approx(unit_us, abs=0.11)


# The 1.8 V supply passes the 1.55 V power-good level at 0.861 us and the
# 1.62 V supply at 0.957 us. The clock rises on whole microseconds, so
# cal_en comes at 2 us and the controller's wait ends 28 us after pg.
@pytest.mark.parametrize("record, enable_us, after_pg_us", [
    ("startup_settled.txt", 1.139, 13.96),
    ("startup_supply_low.txt", 1.043, 13.86),
])
def test_startup_margin_to_wait(tmp_path, record, enable_us, after_pg_us):
    result = run_post("startup.py", startup_folder(tmp_path, record))
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["cal_en_after_pg_us"] == pytest.approx(enable_us, abs=0.06)
    assert values["t_settled_after_pg_us"] == pytest.approx(after_pg_us, abs=0.11)
    assert values["wait_margin_us"] == pytest.approx(28 - after_pg_us, abs=0.11)


def test_startup_final_state(tmp_path):
    result = run_post("startup.py", startup_folder(tmp_path, "startup_settled.txt"))
    values = read_values(result.stdout)
    assert values["rep_offset_mv"] == pytest.approx(0.2, abs=0.001)
    assert values["unit_final_na"] == pytest.approx(40.0, abs=0.01)
    assert values["sample_rep_offset_mv"] == pytest.approx(0.2, abs=0.001)
    assert values["sample_unit_error_pct"] == pytest.approx(-0.498, abs=0.001)
    assert values["nominal_rep_offset_mv"] == pytest.approx(0.05, abs=0.001)
    assert values["nominal_unit_error_pct"] == pytest.approx(0.25, abs=0.001)
    assert "start_failed" not in values


# Each of these ends on a wrong state, in the run or in the operating point
# without mismatch. That is the circuit's failure, so the script runs to its
# end and prints no start-up time.
@pytest.mark.parametrize("record, points, message", [
    ("startup_rep_off.txt", "startup_op.txt", "rep - vcm 2.200 mV against 0.200 mV"),
    ("startup_unit_off.txt", "startup_op.txt", "unit current 102.49% of the DAC's against 99.50%"),
    ("startup_dead.txt", "startup_op.txt", "unit current 0.00% of the DAC's against 99.50%"),
    ("startup_settled.txt", "startup_op_dead.txt", "bias is off"),
])
def test_startup_wrong_state_fails(tmp_path, record, points, message):
    result = run_post("startup.py", startup_folder(tmp_path, record, points))
    assert result.returncode == 0, result.stderr
    assert "startup: the" in result.stdout
    assert message in result.stdout
    values = read_values(result.stdout)
    assert values["start_failed"] == 1
    assert "t_start_us" not in values


# A point without mismatch off the loop's target is judged by its own rows,
# so the start-up is still timed.
@pytest.mark.parametrize("points, rep_mv, unit_pct", [
    ("startup_op_rep_off.txt", 2.0, 0.25),
    ("startup_op_unit_off.txt", 0.05, 3.0),
])
def test_startup_prints_point_off_target(tmp_path, points, rep_mv, unit_pct):
    result = run_post("startup.py", startup_folder(tmp_path, "startup_settled.txt", points))
    assert result.returncode == 0, result.stderr
    values = read_values(result.stdout)
    assert values["nominal_rep_offset_mv"] == pytest.approx(rep_mv, abs=0.001)
    assert values["nominal_unit_error_pct"] == pytest.approx(unit_pct, abs=0.001)
    assert values["t_start_us"] == pytest.approx(4.90, abs=0.11)
    assert "start_failed" not in values


def test_startup_refuses_enable_at_wrong_edge(tmp_path):
    result = run_post("startup.py", startup_folder(tmp_path, "startup_early_enable.txt"))
    assert result.returncode != 0
    assert "cal_en rises at 0.947 us, not at clock edge 2 after pg at 1.950 us" in result.stderr
    assert "t_start_us" not in result.stdout


@pytest.mark.parametrize("record, points, message", [
    (None, "startup_op.txt", "startup.txt: no such file"),
    ("startup_settled.txt", None, "startup_op.txt: no such file"),
    ("startup_garbled.txt", "startup_op.txt", "not a number"),
    ("startup_settled.txt", "startup_op_garbled.txt", "not a value"),
])
def test_startup_refuses_bad_input(tmp_path, record, points, message):
    result = run_post("startup.py", startup_folder(tmp_path, record, points))
    assert result.returncode != 0
    assert result.stderr.startswith("startup:")
    assert message in result.stderr
    assert "t_start_us" not in result.stdout


def test_startup_needs_run_folder():
    result = run_post("startup.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
