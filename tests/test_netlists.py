# ---------------------------------------------------------------------------
# test_netlists.py   generated filter netlists and their common-mode rule
# ---------------------------------------------------------------------------
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cal_netlists  # noqa: E402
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


def plate_devices(text, plate):
    """Each device on a Cs plate, as its model, width and the pins that it puts there."""
    found = Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or "cap_mim" in line:
            continue
        pins = [index for index, node in enumerate(fields[1:4]) if node == plate]
        if pins:
            width = next(field for field in fields if field.startswith("w="))
            found[(fields[5], width, tuple(pins))] += 1
    return found


def test_cs_plates_carry_the_same_load():
    text = (ROOT / "cells/cal_sc.spice").read_text()
    x_side, y_side = plate_devices(text, "csx"), plate_devices(text, "csy")
    assert x_side == y_side
    gates = sum(count for (model, _, pins), count in x_side.items() if pins == (1,))
    assert gates >= 2 * cal_netlists.LOAD_GATE_UNITS


def test_plate_load_keeps_the_node_proportion():
    # 28 unit gates and 36 unit drains a side on C1's node
    ratio = cal_netlists.LOAD_GATE_UNITS / cal_netlists.LOAD_DRAIN_UNITS
    assert ratio == pytest.approx(28 / 36, rel=0.1)


def test_plate_counter_sees_a_lopsided_load():
    text = (ROOT / "cells/cal_sc.spice").read_text()
    extra = "xgnx99 vss csx vss vss sky130_fd_pr__nfet_01v8 w=10 l=1"
    assert plate_devices(text + "\n" + extra, "csx") != plate_devices(text, "csy")
