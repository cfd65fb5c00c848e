# ---------------------------------------------------------------------------
# test_model.py   the real-number model in Icarus
# ---------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.txt"
IDEAL3 = ROOT / "tests" / "cases" / "model3_params_ideal.txt"
MODEL = ROOT / "model" / "aaf_core_model.sv"
UT_27C = 8.617333e-5 * 300.15
IPTAT = 40e-9


def simulate(tmp_path, top, sources, params, plusargs, order=2):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on the path")
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.FILTER_ORDER={order}", "-o", str(binary), str(MODEL)]
                   + [str(ROOT / source) for source in sources], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}"]
                          + [f"+{key}={value}" for key, value in plusargs.items()],
                          capture_output=True, text=True, cwd=tmp_path)
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, values


def point(tmp_path, params, code=32, iptat=IPTAT):
    return simulate(tmp_path, "tb_model_point", ["model/tb_model_point.sv"], params,
                    {"vdd": 1.8, "temp": 27, "iptat": iptat, "code": code})


def ideal_cutoff(code, c1=20e-12, iptat=IPTAT):
    gm_differential = 0.5 * 8 * iptat * (32 + code) / 64 / UT_27C
    return math.sqrt(2) * gm_differential / (2 * math.pi * c1)


@pytest.mark.parametrize("code", [0, 32, 63])
def test_cutoff_of_the_ideal_butterworth(tmp_path, code):
    done, values = point(tmp_path, IDEAL, code)
    assert done.returncode == 0, done.stdout + done.stderr
    assert values["fc_khz"] * 1e3 == pytest.approx(ideal_cutoff(code), rel=1e-4)
    assert values["gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_cutoff_follows_c1_and_the_reference(tmp_path):
    doubled = tmp_path / "doubled.txt"
    doubled.write_text(IDEAL.read_text().replace("c_unit         1e-12", "c_unit         2e-12"))
    _, values = point(tmp_path, doubled)
    assert values["fc_khz"] * 1e3 == pytest.approx(ideal_cutoff(32, c1=40e-12), rel=1e-4)
    _, values = point(tmp_path, IDEAL, iptat=2 * IPTAT)
    assert values["fc_khz"] * 1e3 == pytest.approx(ideal_cutoff(32, iptat=2 * IPTAT), rel=1e-4)


def test_calibration_ends_below_the_balance(tmp_path):
    # 2 x 6 pF x 1 MHz = 12 uS, reached at 32 + code = 62.08
    done, values = simulate(tmp_path, "tb_model_cal", ["model/tb_model_cal.sv", "rtl/sar_ctrl.sv"], IDEAL,
                            {"vdd": 1.8, "temp": 27, "iptat": IPTAT})
    assert done.returncode == 0, done.stdout + done.stderr
    assert values["balance_code"] == pytest.approx(12e-6 * 64 * UT_27C / (8 * IPTAT) - 32, abs=1e-3)
    assert values["code"] == 30
    assert values["t_done_us"] < 100


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("c1_units       20\n", ""),
    lambda text: text + "c1_units 20\n",
    lambda text: text + "bogus 1\n",
    lambda text: text.replace("slope_n        1", "slope_n"),
])
def test_bad_parameter_files_stop_the_model(tmp_path, edit):
    bad = tmp_path / "bad.txt"
    bad.write_text(edit(IDEAL.read_text()))
    done, values = point(tmp_path, bad)
    assert "FATAL" in done.stdout + done.stderr
    assert "fc_khz" not in values


def test_missing_parameter_file_stops_the_model(tmp_path):
    done, values = point(tmp_path, tmp_path / "none.txt")
    assert "FATAL" in done.stdout + done.stderr
    assert "fc_khz" not in values


# ---------------------------------------------------------------------------
# Third-order variant
# ---------------------------------------------------------------------------
def point3(tmp_path, params, range30, code=32):
    plusargs = {"vdd": 1.8, "temp": 27, "iptat": IPTAT, "code": code}
    if range30 is not None:
        plusargs["range30"] = range30
    return simulate(tmp_path, "tb_model_point", ["model/tb_model_point.sv"], params, plusargs, order=3)


def ideal3_cutoff(code, range30):
    # equal cells of half the replica's gm on 10 pF, or 10/3 of it with the banks
    gm_differential = 0.5 * 8 * IPTAT * (32 + code) / 64 / UT_27C
    return gm_differential / (2 * math.pi * 10e-12 * (10 / 3 if range30 else 1))


@pytest.mark.parametrize("range30", [0, 1])
@pytest.mark.parametrize("code", [0, 63])
def test_third_order_butterworth_cutoff_and_attenuation(tmp_path, code, range30):
    done, values = point3(tmp_path, IDEAL3, range30, code)
    assert done.returncode == 0, done.stdout + done.stderr
    assert values["fc_khz"] * 1e3 == pytest.approx(ideal3_cutoff(code, range30), rel=1e-4)
    assert values["a2fc_db"] == pytest.approx(10 * math.log10(1 / 65), abs=1e-3)
    assert values["gain_db"] == pytest.approx(0.0, abs=1e-6)


def test_second_order_attenuation_at_twice_the_cutoff(tmp_path):
    _, values = point(tmp_path, IDEAL)
    assert values["a2fc_db"] == pytest.approx(10 * math.log10(1 / 17), abs=1e-3)


def test_banks_follow_their_own_squares(tmp_path):
    # a bank twice as large puts 10 + 2 x 70/3 pF on each node
    doubled = tmp_path / "doubled.txt"
    text = IDEAL3.read_text().replace("bank_units     23", "bank_units     46")
    doubled.write_text(text.replace("c_bank_trim    3.333333333333e-13", "c_bank_trim    6.666666666667e-13"))
    _, values = point3(tmp_path, doubled, 1)
    assert values["fc_khz"] * 1e3 == pytest.approx(ideal3_cutoff(32, 0) * 10 / (10 + 140 / 3), rel=1e-4)
    _, values = point3(tmp_path, doubled, 0)
    assert values["fc_khz"] * 1e3 == pytest.approx(ideal3_cutoff(32, 0), rel=1e-4)


@pytest.mark.parametrize("order, ratio, expected", [
    (3, 1, -3.01), (3, 2, -18.13), (2, 1, -3.01), (2, 2, -12.30)])
def test_filter_in_time(tmp_path, order, ratio, expected):
    params = IDEAL3 if order == 3 else IDEAL
    done, values = simulate(tmp_path, "tb_model_sine", ["tests/cases/tb_model_sine.sv"], params,
                            {"ratio": ratio, "range30": 0}, order=order)
    assert done.returncode == 0, done.stdout + done.stderr
    assert values["amplitude_db"] == pytest.approx(expected, abs=0.1)


def test_third_order_calibrates_as_the_channel(tmp_path):
    # the banks leave Cs and the replica alone, so both ranges reach code 30
    codes = []
    for range30 in (0, 1):
        done, values = simulate(tmp_path, "tb_model_cal", ["model/tb_model_cal.sv", "rtl/sar_ctrl.sv"], IDEAL3,
                                {"vdd": 1.8, "temp": 27, "iptat": IPTAT, "range30": range30}, order=3)
        assert done.returncode == 0, done.stdout + done.stderr
        codes.append(values["code"])
        assert values["fc_khz"] * 1e3 == pytest.approx(ideal3_cutoff(30, range30), rel=1e-4)
    assert codes == [30, 30]


@pytest.mark.parametrize("range30", [None, 2])
def test_third_order_needs_a_range(tmp_path, range30):
    done, values = point3(tmp_path, IDEAL3, range30)
    assert "FATAL" in done.stdout + done.stderr
    assert "fc_khz" not in values


def test_parameter_files_hold_their_own_order(tmp_path):
    done, values = point(tmp_path, IDEAL3)
    assert "FATAL" in done.stdout + done.stderr and "c3_units" in done.stdout + done.stderr
    assert "fc_khz" not in values
    done, values = point3(tmp_path, IDEAL, 0)
    assert "FATAL" in done.stdout + done.stderr and "no value for c3_units" in done.stdout + done.stderr
    assert "fc_khz" not in values


def test_unknown_filter_order_stops_the_model(tmp_path):
    done, values = simulate(tmp_path, "tb_model_point", ["model/tb_model_point.sv"], IDEAL,
                            {"vdd": 1.8, "temp": 27, "iptat": IPTAT, "code": 32}, order=4)
    assert "FATAL" in done.stdout + done.stderr
    assert "fc_khz" not in values
