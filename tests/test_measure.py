# ---------------------------------------------------------------------------
# test_measure.py   known answers for the measurement code
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from measure import figures
from measure.ngspice import MeasureError, read_table, read_values

CASES = Path(__file__).parent / "cases"


def butterworth(freq, fc, gain=1.0):
    s = 2j * np.pi * freq / (2 * np.pi * fc)
    return gain / (s * s + math.sqrt(2) * s + 1)


FREQ = np.logspace(0, 6, 601)


# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------
def test_table_pairs_complex_columns():
    table = read_table(CASES / "wrdata_ac.txt")
    assert list(table) == ["frequency", "v(b)"]
    assert table["v(b)"][0] == pytest.approx(0.996067682 - 0.0625847783j)
    assert table["frequency"][-1] == pytest.approx(100.0)


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "missing.txt"])
def test_table_refuses_bad_input(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_values_take_numbers_only():
    values = read_values("code = 33\nnote = failed\nfc_khz = 1.0e2\nfc_khz = 101.5\n")
    assert values == {"code": 33.0, "fc_khz": 101.5}


# ---------------------------------------------------------------------------
# Frequency response
# ---------------------------------------------------------------------------
def test_cutoff_of_butterworth():
    gain = figures.magnitude_db(butterworth(FREQ, 100e3))
    assert figures.cutoff(FREQ, gain, 1e3) == pytest.approx(100e3, rel=2e-3)
    assert figures.gain_at(FREQ, gain, 1e3) == pytest.approx(0.0, abs=1e-3)


def test_cutoff_tells_factor_of_two_and_ignores_passband_gain():
    gain = figures.magnitude_db(butterworth(FREQ, 50e3, gain=0.5))
    assert figures.cutoff(FREQ, gain, 1e3) == pytest.approx(50e3, rel=2e-3)
    assert figures.gain_at(FREQ, gain, 1e3) == pytest.approx(-6.02, abs=0.01)


def test_cutoff_needs_a_fall():
    with pytest.raises(MeasureError):
        figures.cutoff(FREQ, np.zeros_like(FREQ), 1e3)
    with pytest.raises(MeasureError):
        figures.cutoff(FREQ[::-1], np.zeros_like(FREQ), 1e3)


# ---------------------------------------------------------------------------
# Phase margin
# ---------------------------------------------------------------------------
def two_pole(freq, dc_gain, first_hz, second_hz, sign=1):
    s = 1j * freq
    return sign * dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(0, 8, 4001)
    loop = two_pole(freq, 1000, 1e3, 1e6)
    magnitude = np.abs(loop)
    crossing = freq[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert figures.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)


def test_phase_margin_refuses_positive_feedback_and_real_data():
    freq = np.logspace(0, 8, 801)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6, sign=-1))
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, np.abs(two_pole(freq, 1000, 1e3, 1e6)))
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))


# An integrator's loop: a leak corner at 1 kHz under which the gain falls
# below 1, a pole at 10 kHz and a second pole.
def leaky(freq, second_hz, sign=1, zeros=1, gain=5.0):
    s = 1j * freq
    leak = ((s / 1e3) / (1 + s / 1e3)) ** zeros
    return sign * gain * leak / ((1 + s / 1e4) * (1 + s / second_hz))


def crossing_margins(freq, loop):
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[np.argmax(magnitude)] / 360)
    indices = np.nonzero(np.diff(magnitude >= 1))[0]
    return [180 - abs(phase[index]) for index in indices]


def test_band_margin_takes_the_fall_when_it_is_worse():
    freq = np.logspace(2, 9, 141)
    fine = np.logspace(2, 9, 700001)
    rise, fall = crossing_margins(fine, leaky(fine, 2e4))
    assert fall == pytest.approx(57.96, abs=0.05) and rise > 100
    assert figures.band_phase_margin(freq, leaky(freq, 2e4)) == pytest.approx(fall, abs=0.3)


def test_band_margin_takes_the_rise_when_it_is_worse():
    # three zeros at DC leave +180 degrees under the leak corner
    freq = np.logspace(1, 9, 161)
    fine = np.logspace(1, 9, 800001)
    rise, fall = crossing_margins(fine, leaky(fine, 1e7, zeros=3, gain=20))
    assert rise < 60 and fall > 90
    assert figures.band_phase_margin(freq, leaky(freq, 1e7, zeros=3, gain=20)) == pytest.approx(rise, abs=0.3)


def test_band_margin_matches_phase_margin_without_a_leak():
    freq = np.logspace(0, 8, 4001)
    loop = two_pole(freq, 1000, 1e3, 1e6)
    assert figures.band_phase_margin(freq, loop) == pytest.approx(figures.phase_margin(freq, loop), abs=0.01)


def test_band_margin_refuses_bad_loops():
    freq = np.logspace(2, 9, 141)
    with pytest.raises(MeasureError, match="negative feedback"):
        figures.band_phase_margin(freq, leaky(freq, 1e7, sign=-1))
    with pytest.raises(MeasureError, match="complex"):
        figures.band_phase_margin(freq, np.abs(leaky(freq, 1e7)))
    with pytest.raises(MeasureError, match="never reaches"):
        figures.band_phase_margin(freq, leaky(freq, 1e7, gain=0.5))
    with pytest.raises(MeasureError, match="never falls"):
        figures.band_phase_margin(freq[:40], leaky(freq[:40], 1e7))


# A loop opened at a loaded node: the returning side is a Thevenin source
# -H vy behind Zo, and the gate side an admittance Yi, so the loop gain is
# H / (1 + Zo Yi), while the voltage ratio alone reads H + Zo Yi.
def loaded_loop(freq):
    s = 1j * freq
    source = 1 / (s * 20e-12 + 35e-9)
    gate = s * 4e-12
    forward = 1e4 / (1 + s / 1e2)
    driven_v = 1 / (1 + forward + source * gate)
    node_v = 1 / (gate + (1 + forward) / source)
    currents = ((1 + forward) * node_v / source, gate * node_v)
    return (driven_v - 1, driven_v) + currents, forward / (1 + source * gate)


def test_return_ratio_of_a_loaded_break():
    freq = np.logspace(2, 8, 61)
    (returned_v, driven_v, side_i, gate_i), expected = loaded_loop(freq)
    ratio = figures.return_ratio(returned_v, driven_v, side_i, gate_i)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert not np.allclose(-returned_v / driven_v, expected, rtol=0.1)
    assert not np.allclose(figures.return_ratio(returned_v, driven_v, gate_i, side_i), expected, rtol=0.1)
    assert not np.allclose(figures.return_ratio(-returned_v, driven_v, side_i, gate_i), expected, rtol=0.1)


def test_return_ratio_refuses_bad_input():
    freq = np.logspace(2, 8, 61)
    (returned_v, driven_v, side_i, gate_i), _ = loaded_loop(freq)
    with pytest.raises(MeasureError, match="length"):
        figures.return_ratio(returned_v, driven_v[:-1], side_i, gate_i)
    with pytest.raises(MeasureError, match="zero"):
        figures.return_ratio(returned_v, driven_v, side_i, 0 * gate_i)


@pytest.mark.parametrize("order", [("code0", "code63"), ("code63", "code0")])
def test_smallest_in_either_order(order):
    margins = {"code0": 58.0, "code63": 71.0}
    assert figures.smallest({name: margins[name] for name in order}) == ("code0", 58.0)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------
def distorted(third, second=0.0, points=3001, stop=4e-4):
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, points))))
    phase = 2 * np.pi * 10e3 * time
    return time, 0.6 + 0.025 * np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase + 0.3)


def test_third_harmonic_known_level():
    time, signal = distorted(0.025 * 10 ** (-46 / 20), second=0.01, points=40001)
    assert figures.harmonic_dbc(time, signal, 10e3, periods=2) == pytest.approx(-46.0, abs=0.2)


def test_third_harmonic_tells_factor_of_two():
    time, signal = distorted(2 * 0.025 * 10 ** (-46 / 20), points=40001)
    assert figures.harmonic_dbc(time, signal, 10e3) == pytest.approx(-40.0, abs=0.2)


def test_spectrum_needs_whole_periods():
    time, signal = distorted(0.0, stop=0.5e-4)
    with pytest.raises(MeasureError):
        figures.harmonic_dbc(time, signal, 10e3)


# ---------------------------------------------------------------------------
# Noise, averages and edges
# ---------------------------------------------------------------------------
def test_white_and_flicker_noise():
    freq = np.logspace(-1, 6, 1401)
    white = figures.integrated_rms(freq, np.full_like(freq, 1e-6), 1e3, 100e3)
    assert white == pytest.approx(1e-6 * math.sqrt(99e3), rel=1e-3)
    flicker = figures.integrated_rms(freq, np.sqrt(1e-10 / freq), 1.0, 100e3)
    assert flicker == pytest.approx(math.sqrt(1e-10 * math.log(1e5)), rel=1e-3)


def test_noise_band_inside_sweep():
    freq = np.logspace(3, 5, 101)
    with pytest.raises(MeasureError):
        figures.integrated_rms(freq, np.ones_like(freq), 1.0, 100e3)


def test_average_of_offset_sine():
    time = np.linspace(0, 1e-3, 20001)
    current = 5e-6 + 1e-6 * np.sin(2 * np.pi * 10e3 * time)
    assert figures.average(time, current, 1e-4, 3e-4) == pytest.approx(5e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        figures.average(time, current, 0.0, 2e-3)


def test_first_rise_skips_falling_edges():
    time = np.linspace(0, 100e-6, 10001)
    done = np.where(time < 20e-6, 1.8, 0.0) + np.where(time > 81e-6, 1.8, 0.0)
    assert figures.first_rise(time, done, 0.9, after=25e-6) == pytest.approx(81e-6, abs=0.02e-6)
    with pytest.raises(MeasureError):
        figures.first_rise(time, np.zeros_like(time), 0.9)


def test_last_outside_band():
    time = np.linspace(0, 50e-6, 5001)
    rail = 1.2 * (1 - np.exp(-time / 2e-6))
    settled = figures.last_outside(time, rail, 1.2, 0.01)
    assert settled == pytest.approx(2e-6 * math.log(100), rel=0.01)
    with pytest.raises(MeasureError):
        figures.last_outside(time, rail, 1.5, 0.01)


@pytest.mark.parametrize("order", [("low", "mid", "high"), ("high", "mid", "low")])
def test_worst_of_common_mode_runs_in_either_order(order):
    cutoffs = {"low": 96e3, "mid": 100.5e3, "high": 107e3}
    gains = {"low": -0.4, "mid": 0.1, "high": 0.2}
    hd3 = {"low": -52.0, "mid": -49.0, "high": -47.5}
    reorder = lambda values: {name: values[name] for name in order}
    assert figures.farthest(reorder(cutoffs), 100e3) == ("high", 107e3)
    assert figures.farthest(reorder(gains), 0.0) == ("low", -0.4)
    assert figures.largest(reorder(hd3)) == ("high", -47.5)
    with pytest.raises(MeasureError):
        figures.farthest({}, 0.0)
