# ---------------------------------------------------------------------------
# test_model_record.py   record of the long model runs
# ---------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_record  # noqa: E402
from mismatch_record import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_records"


def make_run(tmp_path, files):
    for corner, name in files.items():
        folder = tmp_path / "spec" / "model_records" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / name, folder / "records.txt")
    return tmp_path


def test_drift_rows_give_the_change_from_27_c(tmp_path):
    run = model_record.read_run(make_run(tmp_path, {"tt": "records_good.txt"}), ["tt"])
    rows = model_record.drift_rows(run)
    assert rows[0][:3] == ["tt", "1.62", "39"]
    # 98.2 kHz at 27 C, 88.2 at -40 C and 108.2 at 85 C
    assert rows[0][3:7] == ["88.2", "93.2", "98.2", "108.2"]
    assert rows[0][7] == "-10.2 to +10.2"


def test_spread_rows_keep_each_corner_in_its_columns(tmp_path):
    run = model_record.read_run(make_run(tmp_path, {"tt": "records_good.txt", "ss_cold": "records_good.txt"}),
                                ["ss_cold", "tt"])
    rows = model_record.spread_rows(run)
    assert rows[0] == ["0.70", "63", "101.0", "63", "101.0"]
    assert rows[-1] == ["1.30", "21", "104.4", "21", "104.4"]


def test_record_names_its_source_and_command(tmp_path):
    run = model_record.read_run(make_run(tmp_path, {"tt": "records_good.txt"}), ["tt"])
    text = model_record.record(run, "make model-records", "abc1234")
    assert "real-number model" in text and "``make model-records``" in text and "abc1234" in text


@pytest.mark.parametrize("name", ["records_garbled.txt", "records_code_moved.txt", "records_no_room.txt"])
def test_bad_records_fail(tmp_path, name):
    with pytest.raises(RecordError):
        model_record.read_run(make_run(tmp_path, {"tt": name}), ["tt"])


def test_missing_corner_fails(tmp_path):
    with pytest.raises(RecordError):
        model_record.read_run(make_run(tmp_path, {"tt": "records_good.txt"}), ["tt", "ff_hot"])


def test_command_line_keeps_the_old_record_on_error(tmp_path):
    output = tmp_path / "record.rst"
    output.write_text("old record\n")
    with pytest.raises(SystemExit):
        model_record.main([str(tmp_path / "nothing"), "--corners", "tt", "--command", "x",
                           "--revision", "r", "--output", str(output)])
    assert output.read_text() == "old record\n"
