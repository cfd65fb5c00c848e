# ---------------------------------------------------------------------------
# test_drift_slope.py   held-code drift against the reference slope
# ---------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("drift_slope", ROOT / "benches" / "drift_slope.py")
drift_slope = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift_slope)

DECK = """* held deck
biptat iptat 0 i = 4.000000e-08 * (1 - exp(-max(v(iptat), 0) / 0.025))
vsig sig 0 dc 0 ac 1
"""


# reference current
def test_ptat_reference_at_both_ends():
    assert drift_slope.reference_amps(27.0, 1.0) == pytest.approx(40e-9)
    assert drift_slope.reference_amps(-40.0, 1.0) == pytest.approx(40e-9 * 233.15 / 300.15)
    assert drift_slope.reference_amps(85.0, 0.0) == pytest.approx(40e-9)
    assert drift_slope.reference_amps(85.0, 2.0) == pytest.approx(40e-9 * (358.15 / 300.15) ** 2)


def test_the_deck_takes_the_new_reference():
    text = drift_slope.with_reference(DECK, 31.07e-9)
    assert "biptat iptat 0 i = 3.107000e-08 * (1 - exp" in text
    assert "4.000000e-08" not in text


@pytest.mark.parametrize("deck", ["* no reference\n", DECK + DECK])
def test_a_deck_without_one_reference_fails(deck):
    with pytest.raises(drift_slope.bench.BenchError, match="reference"):
        drift_slope.with_reference(deck, 40e-9)


# drift
def test_drift_at_both_ends():
    drifts = drift_slope.drift_pct({-40.0: 90.0, 27.0: 100.0, 85.0: 106.0})
    assert drifts[-40.0] == pytest.approx(-10.0)
    assert drifts[85.0] == pytest.approx(6.0)


@pytest.mark.parametrize("cutoffs", [{-40.0: 90.0, 85.0: 106.0}, {-40.0: 90.0, 27.0: 0.0, 85.0: 106.0}])
def test_drift_without_a_room_cutoff_fails(cutoffs):
    with pytest.raises(drift_slope.bench.BenchError, match="27 C"):
        drift_slope.drift_pct(cutoffs)


def test_drift_without_an_end_fails():
    with pytest.raises(KeyError):
        drift_slope.drift_pct({27.0: 100.0, 85.0: 106.0})


# zero crossing
def test_zero_drift_exponent_by_interpolation():
    assert drift_slope.zero_drift_exponent({0.0: 14.0, 0.5: 1.0, 1.0: -10.0}) == pytest.approx(0.5 + 0.5 / 11)


def test_zero_drift_exponent_either_sign_order():
    assert drift_slope.zero_drift_exponent({0.0: -9.0, 0.5: -2.0, 1.0: 6.0}) == pytest.approx(0.5 + 0.5 * 2 / 8)


def test_zero_drift_exponent_ignores_the_order_given():
    assert drift_slope.zero_drift_exponent({1.0: -10.0, 0.0: 14.0, 0.5: 1.0}) == pytest.approx(0.5 + 0.5 / 11)


def test_no_crossing_gives_none():
    assert drift_slope.zero_drift_exponent({0.0: -3.0, 1.0: -10.0}) is None


@pytest.mark.parametrize("text", ["1", "0,x", "1,1", ""])
def test_garbled_exponents_fail(text):
    with pytest.raises(SystemExit):
        drift_slope.main(["--exponents", text])


def test_a_code_outside_the_dac_fails():
    with pytest.raises(SystemExit):
        drift_slope.main(["--code", "64"])
