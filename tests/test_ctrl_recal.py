# ---------------------------------------------------------------------------
# test_ctrl_recal.py   figures of the re-calibration run
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.ngspice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
channel = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel)

VDD = 1.8
STEP = 10e-9
TIME = np.arange(0, 200e-6, STEP)


def level(*edges):
    """A logic waveform at VDD between rise and fall pairs, with 2 ns edges."""
    wave = np.zeros_like(TIME)
    for rise, fall in zip(edges[::2], edges[1::2]):
        wave += np.clip((TIME - rise) / 2e-9, 0, 1) - np.clip((TIME - fall) / 2e-9, 0, 1)
    return VDD * wave


def bits(first, second, change):
    """Code first until the time change, second after it, bit 0 first."""
    return [np.where(TIME < change, VDD * (first >> bit & 1), VDD * (second >> bit & 1)) for bit in range(6)]


def run(first=35, second=36, done=(98e-6, 105.5e-6, 192.5e-6, 1.0), request=(105.25e-6, 106.25e-6)):
    return channel.recal_figures(TIME, level(9e-6, 1.0), level(*done), level(*request),
                                 bits(first, second, 105.5e-6), VDD / 2)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_codes_and_times():
    found = run()
    assert found["code_powerup"] == 35
    assert found["code_recal"] == 36
    assert found["recal_code_step"] == 1
    assert found["t_done_us"] == pytest.approx(89.0, abs=0.01)
    assert found["t_recal_done_us"] == pytest.approx(87.25, abs=0.01)


@pytest.mark.parametrize("first, second, step", [(40, 35, 5), (35, 40, 5), (32, 32, 0), (0, 63, 63)])
def test_step_is_the_size_either_way(first, second, step):
    found = run(first, second)
    assert (found["code_powerup"], found["code_recal"]) == (first, second)
    assert found["recal_code_step"] == step


def test_code_of_the_high_bits():
    time = np.array([0.0, 1.0, 2.0])
    high = [np.array([0.0, 0.0, VDD]) if bit == 5 else np.zeros(3) for bit in range(6)]
    assert channel.code_at(time, high, VDD / 2, 1.5) == 0
    assert channel.code_at(time, high, VDD / 2, 3.0) == 32


# ---------------------------------------------------------------------------
# Runs that must fail
# ---------------------------------------------------------------------------
def test_first_done_after_the_request_fails():
    with pytest.raises(channel.BenchError, match="before the request"):
        run(done=(107e-6, 1.0))


def test_no_first_done_fails():
    with pytest.raises(channel.BenchError, match="before the request"):
        run(done=())


def test_done_that_stays_high_fails():
    with pytest.raises(channel.BenchError, match="did not fall after the request"):
        run(done=(98e-6, 1.0))


def test_done_that_never_returns_fails():
    with pytest.raises(channel.BenchError, match="did not rise again"):
        run(done=(98e-6, 105.5e-6))


def test_no_request_fails():
    with pytest.raises(channel.BenchError, match="cal_req never rises"):
        run(request=())


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        channel.recal_figures(TIME, level(9e-6, 1.0)[:-5], level(98e-6, 1.0), level(105e-6, 106e-6),
                              bits(35, 36, 105.5e-6), VDD / 2)
    with pytest.raises(MeasureError, match="six bit waveforms"):
        channel.recal_figures(TIME, level(9e-6, 1.0), level(98e-6, 105.5e-6, 192.5e-6, 1.0),
                              level(105.25e-6, 106.25e-6), bits(35, 36, 105.5e-6)[:5], VDD / 2)


def test_request_deck_is_one_clock_cycle():
    source = channel.request_source(VDD, 105.25)
    assert "pwl(0 0 105.25u 0 105.252u 1.8 106.25u 1.8 106.252u 0)" in source
    assert "rreq cal_req_drive cal_req 1000" in source
    assert "vreq cal_req_drive 0 0\n" in channel.request_source(VDD, None)
