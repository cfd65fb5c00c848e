# ---------------------------------------------------------------------------
# test_cal_frontend.py   known answers for the front-end bench post script
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from measure.ngspice import read_values
from postrun import run_post

CASES = Path(__file__).parent / "cases"


def decision_folder(folder, below, above, lower=None, half="cal_frontend_half.txt",
                    half_reverse="cal_frontend_half_reverse.txt"):
    shutil.copy(CASES / below, folder / "cal_frontend_below.txt")
    shutil.copy(CASES / above, folder / "cal_frontend_above.txt")
    for name, case in (("lower", lower), ("half", half), ("half_reverse", half_reverse)):
        if case:
            shutil.copy(CASES / case, folder / f"cal_frontend_{name}.txt")
    return folder


def test_known_balance(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt",
                                                       "cal_frontend_lower.txt"))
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
                                    "cal_frontend_swapped_above.txt", "cal_frontend_swapped_lower.txt"))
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


def test_missing_lower_code_fails(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt"))
    assert done.returncode != 0
    assert "cal_frontend_lower.txt: no such file" in done.stderr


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


def test_search_that_ended_one_code_high(tmp_path):
    folder = decision_folder(tmp_path, "cal_frontend_overshoot_below.txt", "cal_frontend_above.txt")
    shutil.copy(CASES / "cal_frontend_lower.txt", folder / "cal_frontend_lower.txt")
    done = run_post("cal_frontend.py", folder)
    assert done.returncode == 0, done.stderr
    values = read_values(done.stdout)
    assert values["dv_lower_mv"] == pytest.approx(8.0, abs=0.01)
    assert values["dv_below_mv"] == pytest.approx(-1.0, abs=0.01)
    assert values["search_high"] == 1
    # +8 mV at code 24 and -1 mV at code 25
    assert values["balance_code"] == pytest.approx(24 + 8 / 9, abs=0.001)


def test_lower_code_is_not_taken_when_the_search_ended_below(tmp_path):
    folder = decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt")
    shutil.copy(CASES / "cal_frontend_lower.txt", folder / "cal_frontend_lower.txt")
    values = read_values(run_post("cal_frontend.py", folder).stdout)
    assert values["search_high"] == 0
    assert values["balance_code"] == pytest.approx(25.6, abs=0.001)


def test_lower_code_that_is_not_a_neighbour_fails(tmp_path):
    folder = decision_folder(tmp_path, "cal_frontend_overshoot_below.txt", "cal_frontend_above.txt")
    shutil.copy(CASES / "cal_frontend_above.txt", folder / "cal_frontend_lower.txt")
    done = run_post("cal_frontend.py", folder)
    assert done.returncode != 0
    assert "not neighbours" in done.stderr


# ---------------------------------------------------------------------------
# Half-step decisions
# ---------------------------------------------------------------------------
# +6 mV at code 25 and -4 mV at 26. Code 25 then 26 integrates +1.5 mV, so it
# reaches 0.45 of the step, and 26 then 25 integrates 0 mV, 0.6 of the step.
def test_half_step_fractions(tmp_path):
    done = run_post("cal_frontend.py", decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt",
                                                       "cal_frontend_lower.txt"))
    assert done.returncode == 0, done.stderr
    values = read_values(done.stdout)
    assert values["dv_half_mv"] == pytest.approx(1.5, abs=0.01)
    assert values["dv_half_reverse_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["fraction_half"] == pytest.approx(0.45, abs=0.001)
    assert values["fraction_half_reverse"] == pytest.approx(0.6, abs=0.001)


def test_half_steps_in_the_wrong_order_fail(tmp_path):
    folder = decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt", "cal_frontend_lower.txt",
                             half="cal_frontend_half_reverse.txt", half_reverse="cal_frontend_half.txt")
    done = run_post("cal_frontend.py", folder)
    assert done.returncode != 0
    assert "codes 26 then 25, expected 25 then 26" in done.stderr
    assert "fraction_half" not in done.stdout


def test_half_step_without_its_second_code_fails(tmp_path):
    folder = decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt", "cal_frontend_lower.txt",
                             half="cal_frontend_below.txt")
    done = run_post("cal_frontend.py", folder)
    assert done.returncode != 0
    assert "codes 25 then 25, expected 25 then 26" in done.stderr


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_bad_half_step_file_fails(tmp_path, broken):
    folder = decision_folder(tmp_path, "cal_frontend_below.txt", "cal_frontend_above.txt", "cal_frontend_lower.txt",
                             half_reverse=None if broken == "missing" else "cal_frontend_garbled.txt")
    done = run_post("cal_frontend.py", folder)
    assert done.returncode != 0
    assert ("no such file" if broken == "missing" else "not a number") in done.stderr
    assert "fraction_half" not in done.stdout
