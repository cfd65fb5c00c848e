# ---------------------------------------------------------------------------
# test_channel_bench.py   the channel bench's order, range and response
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import figures
from measure.ngspice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)

FREQ = np.logspace(2, np.log10(2e6), 400)


def butterworth_db(order, cutoff_hz, passband_db=0.0):
    return passband_db - 10 * np.log10(1 + (FREQ / cutoff_hz) ** (2 * order))


# ---------------------------------------------------------------------------
# Response figures
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order, expected", [(2, -12.30), (3, -18.13)])
def test_butterworth_gain_at_twice_the_cutoff(order, expected):
    fc, passband, a2fc = channel.response_figures(FREQ, butterworth_db(order, 100e3))
    assert fc == pytest.approx(100e3, rel=0.01)
    assert passband == pytest.approx(0.0, abs=0.01)
    assert a2fc == pytest.approx(expected, abs=0.1)
    assert a2fc == pytest.approx(channel.BUTTERWORTH_A2FC_DB[order], abs=0.1)


def test_gain_at_twice_the_cutoff_is_against_the_passband():
    fc, passband, a2fc = channel.response_figures(FREQ, butterworth_db(3, 30e3, passband_db=-0.8))
    assert fc == pytest.approx(30e3, rel=0.01)
    assert passband == pytest.approx(-0.8, abs=0.01)
    assert a2fc == pytest.approx(-18.13, abs=0.1)


def test_a_first_order_response_is_far_from_either_order():
    _, _, a2fc = channel.response_figures(FREQ, butterworth_db(1, 100e3))
    assert a2fc == pytest.approx(-6.99, abs=0.1)


def test_garbled_response_fails():
    with pytest.raises(MeasureError):
        channel.response_figures(FREQ[::-1], butterworth_db(3, 100e3))


# ---------------------------------------------------------------------------
# Order and range
# ---------------------------------------------------------------------------
def test_the_channel_by_default():
    chosen = channel.channel_from([])
    assert (chosen.order, chosen.range30, chosen.core) == (2, 0, "aaf_core")
    assert chosen.cutoff_hz == 100e3 and chosen.tone_hz == 10e3
    assert chosen.pins() == "" and chosen.range_drive("vdd") == ""


@pytest.mark.parametrize("text, cutoff", [("0", 100e3), ("1", 30e3), ("1.0", 30e3)])
def test_the_variant_takes_its_range(monkeypatch, text, cutoff):
    monkeypatch.setenv("SIGNOFF_RANGE30", text)
    chosen = channel.channel_from(["--order", "3"])
    assert chosen.core == "aaf3_core" and "cells/filt3.spice" in chosen.hierarchy
    assert chosen.cutoff_hz == cutoff
    assert chosen.tone_hz == cutoff / 10
    assert chosen.noise_band == (channel.NOISE_FROM_HZ, cutoff)
    assert chosen.pins() == " range30"
    assert f"vdd_core 0 {int(cutoff == 30e3)}" in chosen.range_drive("vdd_core")


def test_the_variant_without_a_range_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RANGE30", raising=False)
    with pytest.raises(channel.BenchError, match="needs SIGNOFF_RANGE30"):
        channel.channel_from(["--order", "3"])


@pytest.mark.parametrize("text", ["2", "-1", "0.5", "high", ""])
def test_a_garbled_range_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RANGE30", text)
    with pytest.raises(channel.BenchError, match="SIGNOFF_RANGE30"):
        channel.channel_from(["--order", "3"])


@pytest.mark.parametrize("arguments", [["--order"], ["--order", "4"], ["--range", "1"], ["--order", "3", "x"]])
def test_garbled_options_fail(arguments):
    with pytest.raises(channel.BenchError, match="options"):
        channel.channel_from(arguments)


def test_the_channel_has_no_30_khz_range():
    with pytest.raises(channel.BenchError, match="range30"):
        channel.Channel(2, 1)


# ---------------------------------------------------------------------------
# Calibrated
# ---------------------------------------------------------------------------
def test_calibrated_is_judged_about_the_range_cutoff():
    variant30 = channel.Channel(3, 1)
    assert channel.calibrated(34, -0.2, 29e3, variant30)
    assert not channel.calibrated(34, -0.2, 100e3, variant30)
    assert channel.calibrated(34, -0.2, 100e3, channel.Channel())
    assert not channel.calibrated(34, -0.2, 29e3, channel.Channel())


@pytest.mark.parametrize("code, gain", [(0, 0.0), (63, 0.0), (34, 3.5), (34, -3.5)])
def test_calibrated_needs_a_code_inside_and_a_passband(code, gain):
    assert not channel.calibrated(code, gain, 100e3, channel.Channel())


def test_the_worst_slope_is_the_farthest_from_butterworth():
    slopes = {"cm0mv": -18.0, "cmm3mv": -17.2, "cmp3mv": -18.3}
    assert figures.farthest(slopes, channel.BUTTERWORTH_A2FC_DB[3])[1] == -17.2
    reversed_order = dict(reversed(list(slopes.items())))
    assert figures.farthest(reversed_order, channel.BUTTERWORTH_A2FC_DB[3])[1] == -17.2


# ---------------------------------------------------------------------------
# Supply step
# ---------------------------------------------------------------------------
def test_the_supply_step_is_against_the_corner_supply():
    assert channel.supply_step_pct(100e3, [99e3, 102e3]) == pytest.approx(2.0, abs=1e-9)
    assert channel.supply_step_pct(50e3, [49e3, 50.5e3]) == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("ends, expected", [((103e3, 96e3), -4.0), ((101e3, 98.5e3), -1.5),
                                            ((100.4e3, 100.7e3), 0.7)])
def test_the_supply_step_takes_the_worse_end_in_either_order(ends, expected):
    assert channel.supply_step_pct(100e3, list(ends)) == pytest.approx(expected, abs=1e-9)
    assert channel.supply_step_pct(100e3, list(reversed(ends))) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("reference, ends", [(100e3, []), (None, [99e3, 101e3]), (100e3, [99e3, None]),
                                             (100e3, [float("nan"), 101e3]), (0.0, [99e3, 101e3]),
                                             (100e3, [-99e3, 101e3]), (100e3, ["99e3", 101e3])])
def test_a_missing_or_garbled_cutoff_fails_the_supply_step(reference, ends):
    with pytest.raises(MeasureError):
        channel.supply_step_pct(reference, ends)


# ---------------------------------------------------------------------------
# Supply current through the calibration
# ---------------------------------------------------------------------------
CAL_TIME = np.linspace(0, 100e-6, 10001)


def step(rise_s, fall_s=None, high=1.8):
    level = np.where(CAL_TIME >= rise_s, high, 0.0)
    if fall_s is not None:
        level = np.where(CAL_TIME >= fall_s, 0.0, level)
    return level


def cal_supply(before, during, after, start=20e-6, stop=80e-6):
    return np.where(CAL_TIME < start, before, np.where(CAL_TIME < stop, during, after))


def test_the_calibration_current_is_the_mean_from_cal_en_to_done():
    current = cal_supply(5e-6, 15e-6, 6e-6)
    amps = channel.calibration_current(CAL_TIME, current, step(20e-6, 80e-6), step(80e-6), 0.9)
    assert amps == pytest.approx(15e-6, rel=2e-3)


def test_the_calibration_current_is_a_mean_over_time():
    # 10 uA for the first 20 us of the window and 20 uA for the other 40 us
    current = np.where(CAL_TIME < 40e-6, 10e-6, 20e-6)
    amps = channel.calibration_current(CAL_TIME, current, step(20e-6, 80e-6), step(80e-6), 0.9)
    assert amps == pytest.approx(50e-6 / 3, rel=2e-3)


def test_the_calibration_current_takes_rising_edges():
    # cal_en falls when done rises, so a falling edge would open the window at its end
    current = cal_supply(2e-6, 12e-6, 30e-6)
    enable = step(20e-6, 80e-6)
    done = step(80e-6)
    assert channel.calibration_current(CAL_TIME, current, enable, done, 0.9) == pytest.approx(12e-6, rel=2e-3)
    with pytest.raises(MeasureError):
        channel.calibration_current(CAL_TIME, current, 1.8 - enable, done, 0.9, after=50e-6)


def test_the_calibration_current_starts_after_the_time_given():
    # a glitch on cal_en before power-good is passed over
    enable = step(20e-6, 80e-6) + np.where((CAL_TIME > 2e-6) & (CAL_TIME < 3e-6), 1.8, 0.0)
    current = cal_supply(40e-6, 12e-6, 6e-6)
    amps = channel.calibration_current(CAL_TIME, current, enable, step(80e-6), 0.9, after=10e-6)
    assert amps == pytest.approx(12e-6, rel=2e-3)


@pytest.mark.parametrize("enable, done", [(np.zeros_like(CAL_TIME), step(80e-6)),
                                          (step(20e-6, 80e-6), np.zeros_like(CAL_TIME)),
                                          (step(20e-6, 80e-6), step(10e-6, 15e-6))])
def test_a_missing_edge_fails_the_calibration_current(enable, done):
    with pytest.raises(MeasureError):
        channel.calibration_current(CAL_TIME, cal_supply(5e-6, 15e-6, 6e-6), enable, done, 0.9)


def test_a_garbled_supply_current_fails():
    current = cal_supply(5e-6, 15e-6, 6e-6)
    current[5000] = np.nan
    with pytest.raises(MeasureError):
        channel.calibration_current(CAL_TIME, current, step(20e-6, 80e-6), step(80e-6), 0.9)
    with pytest.raises(MeasureError):
        channel.calibration_current(CAL_TIME, current[:-10], step(20e-6, 80e-6), step(80e-6), 0.9)


def test_the_held_deck_takes_the_supply_given(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    settings = {"header": header, "netlist": header, "vdd": 1.8}
    rails = {"vddf": 1.2, "vcm": 0.41}
    deck = channel.held_deck(settings, 27.0, 0b100001, rails, "op", "held", vdd=1.98)
    assert "vsupply vdd 0 1.98\n" in deck
    assert "vcode0 code0_drive 0 1.98\n" in deck and "vcode5 code5_drive 0 1.98\n" in deck
    assert "vcode1 code1_drive 0 0\n" in deck
    assert "vsupply vdd 0 1.8\n" in channel.held_deck(settings, 27.0, 1, rails, "op", "held")


# ---------------------------------------------------------------------------
# Runs shared between the ranges
# ---------------------------------------------------------------------------
def run_folders(tmp_path, netlist="x1 a b cell\n"):
    folders = []
    for name in ("tt_range30_0_sample_1", "tt_range30_1_sample_1"):
        folder = tmp_path / "channel3" / name
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(netlist)
        folders.append(folder)
    return folders


def calibration_deck(folder):
    return f'* calibration\n.include "{folder / "cells.spice"}"\n.option seed=1\n.end\n'


def test_the_digest_ignores_the_run_folder_but_not_the_netlist(tmp_path):
    first, second = run_folders(tmp_path)
    assert channel.deck_digest(calibration_deck(first), first, []) == \
        channel.deck_digest(calibration_deck(second), second, [])
    (second / "cells.spice").write_text("x1 a b other\n")
    assert channel.deck_digest(calibration_deck(first), first, []) != \
        channel.deck_digest(calibration_deck(second), second, [])
    assert channel.deck_digest(calibration_deck(first), first, []) != \
        channel.deck_digest(calibration_deck(first).replace("seed=1", "seed=2"), first, [])


def test_the_digest_needs_every_included_file(tmp_path):
    first, _ = run_folders(tmp_path)
    (first / "cells.spice").unlink()
    with pytest.raises(channel.BenchError, match="is not a file"):
        channel.deck_digest(calibration_deck(first), first, [])


def fake_run(calls):
    def run(deck_text, name, settings):
        calls.append(settings["dir"])
        (settings["dir"] / f"{name}.txt").write_text(f"from {settings['dir'].name}\n")
        (settings["dir"] / f"{name}.log").write_text("log\n")
    return run


def test_the_second_range_takes_the_first_ones_run(tmp_path, monkeypatch):
    first, second = run_folders(tmp_path)
    calls = []
    monkeypatch.setattr(channel, "run", fake_run(calls))
    assert channel.run_shared(calibration_deck(first), "calibration", {"dir": first}) is False
    assert channel.run_shared(calibration_deck(second), "calibration", {"dir": second}) is True
    assert calls == [first]
    assert (second / "calibration.txt").read_text() == f"from {first.name}\n"
    assert (second / "calibration.sp").is_file()


def test_a_run_that_died_is_run_again(tmp_path, monkeypatch):
    first, second = run_folders(tmp_path)

    def dying(deck_text, name, settings):
        raise channel.BenchError("calibration: ngspice failed")

    monkeypatch.setattr(channel, "run", dying)
    with pytest.raises(channel.BenchError):
        channel.run_shared(calibration_deck(first), "calibration", {"dir": first})
    calls = []
    monkeypatch.setattr(channel, "run", fake_run(calls))
    assert channel.run_shared(calibration_deck(second), "calibration", {"dir": second}) is False
    assert calls == [second]


def test_another_netlist_is_not_shared(tmp_path, monkeypatch):
    first, second = run_folders(tmp_path)
    (second / "cells.spice").write_text("x1 a b other\n")
    calls = []
    monkeypatch.setattr(channel, "run", fake_run(calls))
    channel.run_shared(calibration_deck(first), "calibration", {"dir": first})
    assert channel.run_shared(calibration_deck(second), "calibration", {"dir": second}) is False
    assert calls == [first, second]


def test_the_range_from_the_ramp(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RANGE30", "1")
    assert channel.channel_from(["--order", "3", "--range-from-ramp"]).range_from_ramp
    assert not channel.channel_from(["--order", "3"]).range_from_ramp
    with pytest.raises(channel.BenchError, match="no range"):
        channel.channel_from(["--order", "2", "--range-from-ramp"])
    with pytest.raises(channel.BenchError, match="options"):
        channel.channel_from(["--order", "3", "--ramp"])
