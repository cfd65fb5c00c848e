# ---------------------------------------------------------------------------
# test_disturb_bench.py   cases and figures of the disturbance bench
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)

VDD = 1.8
STEP = 10e-9
TIME = np.arange(0, 250e-6, STEP)


def level(*edges):
    """A logic waveform at VDD between rise and fall pairs, with 2 ns edges."""
    wave = np.zeros_like(TIME)
    for rise, fall in zip(edges[::2], edges[1::2]):
        wave += np.clip((TIME - rise) / 2e-9, 0, 1) - np.clip((TIME - fall) / 2e-9, 0, 1)
    return VDD * wave


def bits(first, second, change):
    return [np.where(TIME < change, VDD * (first >> bit & 1), VDD * (second >> bit & 1)) for bit in range(6)]


PG = (9e-6, 111.5e-6, 130.5e-6, 1.0)
DONE = (96e-6, 111.6e-6, 211.4e-6, 1.0)


def brownout(first=34, second=33, pg=PG, done=DONE):
    return channel.brownout_figures(TIME, level(*pg), level(*done), bits(first, second, 112e-6), VDD / 2)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["ripple_100k", "ripple_997k", "tone_10k", "tone_95k",
                                  "step_up", "step_down", "brownout"])
def test_every_case_is_known(name):
    assert channel.disturbance_from(name) == name


@pytest.mark.parametrize("text", [None, "", "ripple", "ripple_1m", "Brownout", "12"])
def test_an_unknown_or_missing_case_fails(text):
    with pytest.raises(channel.BenchError, match="SIGNOFF_CASE"):
        channel.disturbance_from(text)


def test_the_steps_run_both_ways():
    assert channel.STEP_VOLTS["step_up"] == (1.62, 1.98)
    assert channel.STEP_VOLTS["step_down"] == (1.98, 1.62)


def test_the_ripple_is_the_amplitude_of_50_mvpp_at_its_frequency():
    text = channel.ripple_supply(VDD, 997e3).text
    assert "0.025 * sin(6264335.8 * time)" in text
    assert "v(pg)" in text and "v(done)" in text


def test_the_brownout_ends_before_the_run():
    supply = channel.brownout_supply(VDD)
    assert "111u 1.2 131u 1.2 132u 1.8" in supply.text
    assert supply.masked_us == 132
    assert supply.stop_us == 232


def test_the_case_is_taken_out_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at tt case=ripple_997k\n.temp 27\n.param vdd=1.8\n.param case=ripple_997k\n")
    settings = channel.plain_header({"header": str(header)}, tmp_path)
    text = Path(settings["header"]).read_text()
    assert "case" not in text
    assert ".param vdd=1.8" in text and ".temp 27" in text


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def test_brownout_codes_and_recovery():
    found = brownout()
    assert (found["code_before"], found["code_after"]) == (34, 33)
    assert found["t_done_us"] == pytest.approx(87.0, abs=0.01)
    assert found["t_recover_us"] == pytest.approx(80.9, abs=0.01)


@pytest.mark.parametrize("first, second", [(34, 40), (40, 34)])
def test_brownout_codes_in_either_order(first, second):
    found = brownout(first, second)
    assert (found["code_before"], found["code_after"]) == (first, second)


@pytest.mark.parametrize("pg, done, reason", [
    (PG, (250e-6, 1.0), "done never rose"),
    ((9e-6, 1.0), DONE, "power-good never fell"),
    ((9e-6, 111.5e-6), DONE, "power-good never returned"),
    (PG, (96e-6, 1.0), "done never fell"),
    (PG, (96e-6, 140e-6, 211.4e-6, 1.0), "after power-good had returned"),
    (PG, (96e-6, 111.6e-6), "never rose again"),
])
def test_a_brownout_that_went_wrong_fails(pg, done, reason):
    with pytest.raises(channel.BenchError, match=reason):
        brownout(pg=pg, done=done)


def test_shift_against_the_clean_cutoff():
    assert channel.shift_pct(100e3, 103.03e3) == pytest.approx(3.03)
    assert channel.shift_pct(103.03e3, 100e3) == pytest.approx(-2.941, abs=1e-3)


@pytest.mark.parametrize("clean, disturbed", [(0.0, 100e3), (100e3, -1.0), (float("nan"), 100e3)])
def test_a_shift_from_no_cutoff_fails(clean, disturbed):
    with pytest.raises(channel.BenchError):
        channel.shift_pct(clean, disturbed)
