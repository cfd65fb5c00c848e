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
MODEL = ROOT / "model" / "aaf_core_model.sv"
UT_27C = 8.617333e-5 * 300.15
IPTAT = 40e-9


def simulate(tmp_path, top, sources, params, plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on the path")
    binary = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), str(MODEL)]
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
