# ---------------------------------------------------------------------------
# test_datasheet_plots.py   code trajectory read from the calibration run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from measure.ngspice import MeasureError  # noqa: E402

VDD = 1.8


def table(codes, pg_at=2.2e-6, edge_at=0.5e-6, stop=None):
    """Bits that change 2 ns after each clock edge at edge_at + k us."""
    stop = stop or edge_at + len(codes) * 1e-6
    time = np.arange(0, stop, 1e-9)
    step = np.clip(np.floor((time - edge_at - 2e-9) / 1e-6) + 1, 0, len(codes) - 1).astype(int)
    code = np.array(codes)[step]
    columns = {"time": time, "v(pg)": np.where(time > pg_at, VDD, 0.0)}
    for bit in range(6):
        columns[f"v(code{bit})"] = np.where(code >> bit & 1, VDD, 0.0)
    return columns


def test_code_is_read_between_edges_from_power_good():
    codes = [32, 32, 32, 48, 40, 44, 42, 43, 43]
    time, code = datasheet_plots.code_trajectory(table(codes), VDD)
    # pg at 2.2 us, so reads at 3, 4, ... us, each half a period after an edge
    assert time[0] == pytest.approx(0.8, abs=1e-3)
    assert list(code[:6]) == [48, 40, 44, 42, 43, 43]


def test_code_bits_in_order():
    time, code = datasheet_plots.code_trajectory(table([1, 2, 4, 8, 16, 32]), VDD)
    assert list(code) == [8, 16, 32, 32]


def test_run_ending_after_power_good_fails():
    with pytest.raises(MeasureError):
        datasheet_plots.code_trajectory(table([32, 32, 32], pg_at=2.2e-6, stop=3.3e-6), VDD)


def test_missing_bit_fails():
    columns = table([32, 33, 34, 35])
    del columns["v(code3)"]
    with pytest.raises(MeasureError):
        datasheet_plots.code_trajectory(columns, VDD)


# ---------------------------------------------------------------------------
# Variant run folders
# ---------------------------------------------------------------------------
def test_variant_folder_takes_either_way_of_writing_the_range(tmp_path):
    bench = tmp_path / "spec" / "channel3"
    for name in ("tt_range30_0_sample_1", "tt_range30_1.0_sample_1", "tt_range30_1.0_sample_2"):
        (bench / name).mkdir(parents=True)
    assert datasheet_plots.variant_folder(tmp_path, "tt", 0, 1).name == "tt_range30_0_sample_1"
    assert datasheet_plots.variant_folder(tmp_path, "tt", 1, 1).name == "tt_range30_1.0_sample_1"
    assert datasheet_plots.variant_folder(tmp_path, "tt", 1, 2).name == "tt_range30_1.0_sample_2"


def test_variant_folder_missing_or_twice_fails(tmp_path):
    bench = tmp_path / "spec" / "channel3"
    (bench / "tt_range30_1_sample_1").mkdir(parents=True)
    (bench / "tt_range30_1.0_sample_1").mkdir(parents=True)
    with pytest.raises(MeasureError, match="2 run folders"):
        datasheet_plots.variant_folder(tmp_path, "tt", 1, 1)
    with pytest.raises(MeasureError, match="0 run folders"):
        datasheet_plots.variant_folder(tmp_path, "ss_cold", 0, 1)
