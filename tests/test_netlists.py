# ---------------------------------------------------------------------------
# test_netlists.py   generated filter netlists and their common-mode rule
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import netlists  # noqa: E402


def test_loop_gain_of_the_built_array():
    assert netlists.common_mode_loop_gain(8, 2) == pytest.approx(0.5)


def test_scaled_load_keeps_the_loop_gain():
    assert netlists.common_mode_loop_gain(12, 3) == pytest.approx(0.5)


def test_unscaled_load_nears_latching():
    assert netlists.common_mode_loop_gain(12, 2) == pytest.approx(0.9)


def test_input_error_reaching_the_internal_node():
    assert netlists.input_to_internal_gain(8, 3) == pytest.approx(0.909, abs=1e-3)
    assert netlists.input_to_internal_gain(8, 5) == pytest.approx(0.452, abs=1e-3)


def test_load_count_is_not_swapped():
    assert netlists.common_mode_loop_gain(2, 8) < netlists.common_mode_loop_gain(8, 2)


def test_zero_units_are_refused():
    with pytest.raises(ValueError):
        netlists.common_mode_loop_gain(8, 0)


def test_committed_netlists_match_the_script():
    done = subprocess.run([sys.executable, str(ROOT / "scripts/netlists.py"), "--check"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_generator_refuses_an_unscaled_load(monkeypatch):
    monkeypatch.setattr(netlists, "MAIN_UNITS", 12)
    monkeypatch.setattr(netlists, "LOAD_UNITS", 2)
    with pytest.raises(SystemExit, match="above 0.5"):
        netlists.main(["--check"])


def test_generator_takes_a_scaled_load(monkeypatch):
    monkeypatch.setattr(netlists, "MAIN_UNITS", 12)
    monkeypatch.setattr(netlists, "LOAD_UNITS", 3)
    with pytest.raises(SystemExit, match="out of date"):
        netlists.main(["--check"])


def test_other_generators_match_their_netlists():
    for script in ("scripts/idac6.py", "scripts/cal_netlists.py"):
        done = subprocess.run([sys.executable, str(ROOT / script), "--check"],
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{script}: {done.stderr}"
