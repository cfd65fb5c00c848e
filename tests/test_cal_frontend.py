# ---------------------------------------------------------------------------
# test_cal_frontend.py   known answers for the front-end bench post script
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from measure.ngspice import read_values
from postrun import run_post

CASES = Path(__file__).parent / "cases"


def decision_folder(folder, below, above):
    shutil.copy(CASES / below, folder / "cal_frontend_below.txt")
    shutil.copy(CASES / above, folder / "cal_frontend_above.txt")
    return folder


def test_known_balance(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt"))
    assert done.returncode == 0, done.stderr
    values = read_values(done.stdout)
    assert values["dv_below_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["dv_above_mv"] == pytest.approx(-4.0, abs=0.01)
    assert values["dv_lsb_mv"] == pytest.approx(10.0, abs=0.01)
    assert values["balance_code"] == pytest.approx(25.6, abs=0.001)
    assert values["comp_below"] == 1
    assert values["comp_above"] == 0


def test_swapped_signs_are_reported_and_fail(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_swapped_below.txt",
                                    "cal_frontend_swapped_above.txt"))
    assert done.returncode != 0
    values = read_values(done.stdout)
    assert values["dv_below_mv"] == pytest.approx(-4.0, abs=0.01)
    assert values["dv_above_mv"] == pytest.approx(6.0, abs=0.01)
    assert values["dv_lsb_mv"] == pytest.approx(-10.0, abs=0.01)
    assert values["comp_below"] == 0
    assert values["comp_above"] == 1
    assert "balance_code" not in values
    assert "no balance" in done.stderr


def test_codes_that_are_not_neighbours_fail(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_above.txt", "cal_frontend_below.txt"))
    assert done.returncode != 0
    assert "not neighbours" in done.stderr
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    shutil.copy(CASES / "cal_frontend_below.txt", tmp_path / "cal_frontend_below.txt")
    done = run_post("cal_frontend.py", tmp_path)
    assert done.returncode != 0
    assert "no such file" in done.stderr
    assert done.stdout == ""


def test_garbled_file_fails(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_garbled.txt", "cal_frontend_above.txt"))
    assert done.returncode != 0
    assert "not a number" in done.stderr
    assert done.stdout == ""


def test_missing_run_folder_fails():
    done = run_post("cal_frontend.py", None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
