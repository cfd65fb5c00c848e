# ---------------------------------------------------------------------------
# test_ctrl_cosim.py   sar_ctrl in d_cosim against fixed targets
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.ngspice import MeasureError, column, read_table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "sar_ctrl_cosim.so"
TABLE = "ctrl_cosim_smoke.txt"

VDD = 1.8
CYCLE = 1e-6
EDGE = 50e-9
DONE_LIMIT = 100e-6
DONE_CYCLES = 89
REQUEST_CYCLES = 87      # from the edge that takes the request
WAIT_CYCLES = 26
DECISIONS = 7

PINS = ["clk", "pg", "comp", "cal_req", "code5", "code4", "code3", "code2", "code1", "code0",
        "done", "cal_en", "phi_clk", "int_rst", "chop", "strobe"]

# The plant holds comp high while code <= target and a bit is kept when comp
# is high, so the search ends on the largest code not above the target. The
# rounding decision tries that code + 1 and drops it again.
SEARCHES = [(1, 1), (31, 31), (32, 32), (33, 33), (62, 62), (99, 63), (-9, 0)]

# The last slot searches for 20, and again for 41 after a request.
REQUEST_SLOT = len(SEARCHES)
REQUEST_CODES = (20, 41)

# ngspice goes on with a dead controller when the library does not load.
LOG_FAULTS = re.compile(r"error|cannot open|failed to load|could not", re.IGNORECASE)


# ---------------------------------------------------------------------------
# One run of the smoke deck
# ---------------------------------------------------------------------------
class Waves:
    def __init__(self, table):
        self.time = column(table, "time")
        self.level = {pin: column(table, pin) > VDD / 2 for pin in PINS}
        self.code = sum(self.level[f"code{bit}"].astype(int) << bit for bit in range(6))

    def rises(self, pin, start=0.0, stop=np.inf):
        return self._edges(pin, 1, start, stop)

    def falls(self, pin, start=0.0, stop=np.inf):
        return self._edges(pin, -1, start, stop)

    def _edges(self, pin, direction, start, stop):
        steps = np.flatnonzero(np.diff(self.level[pin].astype(int)) == direction)
        times = self.time[steps + 1]
        return times[(times > start) & (times < stop)]

    def window(self, start, stop):
        return (self.time > start) & (self.time < stop)


def build_library():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    result = subprocess.run(["make", "-s", "cosim"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not LIBRARY.is_file():
        pytest.fail(f"make cosim failed:\n{result.stdout}\n{result.stderr}")


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    build_library()
    folder = tmp_path_factory.mktemp("ctrl_cosim")
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    faults = [line for line in log.splitlines() if LOG_FAULTS.search(line)]
    if result.returncode != 0 or faults:
        pytest.fail(f"ngspice run failed (exit {result.returncode}), log in {folder}:\n"
                    + "\n".join(faults[:10]))
    try:
        return Waves(read_table(folder / TABLE))
    except MeasureError as error:
        pytest.fail(f"smoke table unreadable: {error}")


@pytest.fixture(scope="module")
def slots(waves):
    rises, falls = waves.rises("pg"), waves.falls("pg")
    assert len(rises) == len(SEARCHES) + 1 and len(falls) == len(SEARCHES) + 1, \
        f"pg rises {len(rises)} and falls {len(falls)} times, expected {len(SEARCHES) + 1}"
    return list(zip(rises, falls))


def done_time(waves, start, stop):
    rises = waves.rises("done", start, stop)
    assert len(rises) == 1, f"done rises {len(rises)} times in the search"
    return rises[0]


def pulses(waves, pin, start, stop):
    """Low pulses for strobe, high pulses otherwise, as (start, end) pairs."""
    if pin == "strobe":
        begins, ends = waves.falls(pin, start, stop), waves.rises(pin, start, stop)
    else:
        begins, ends = waves.rises(pin, start, stop), waves.falls(pin, start, stop)
    assert len(begins) == len(ends), f"{pin} left unfinished pulses in the search"
    return list(zip(begins, ends))


SEARCH_IDS = [f"target{target}" for target, _ in SEARCHES]


# ---------------------------------------------------------------------------
# Search result and timing
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_final_code(waves, slots, index):
    start, stop = slots[index]
    done = done_time(waves, start, stop)
    held = waves.code[waves.window(done + EDGE, stop)]
    assert set(held) == {SEARCHES[index][1]}, f"code after done: {sorted(set(held))}"


@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_done_in_time(waves, slots, index):
    start, stop = slots[index]
    done = done_time(waves, start, stop)
    assert done - start <= DONE_LIMIT
    assert len(waves.rises("clk", start, done)) == DONE_CYCLES


@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_front_end_idle_after_done(waves, slots, index):
    start, stop = slots[index]
    done = done_time(waves, start, stop)
    after = waves.window(done + EDGE, stop)
    for pin, level in [("done", True), ("cal_en", False), ("phi_clk", False), ("strobe", True)]:
        assert np.all(waves.level[pin][after] == level), f"{pin} changes after done"


@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_front_end_clocked_from_first_reset(waves, slots, index):
    start, stop = slots[index]
    first_integration = waves.falls("int_rst", start, stop)[0]
    reset_cycle = first_integration - CYCLE - EDGE
    assert len(waves.rises("phi_clk", start, reset_cycle)) == 0, "phi_clk runs in the start-up wait"
    assert len(waves.rises("phi_clk", reset_cycle, first_integration - EDGE)) == 1, "phi_clk misses the reset cycle"
    assert np.all(waves.level["cal_en"][waves.window(start + 3 * CYCLE, reset_cycle)]), "cal_en low in the wait"


def test_reset_while_pg_low(waves, slots):
    # Verilator starts every flop at zero and sees no falling edge of pg
    # while pg starts low, so the reset shows only from the first clock edge.
    first_edge = waves.rises("clk")[0]
    lows = [(first_edge, slots[0][0])]
    lows += [(falling, rising) for (_, falling), (rising, _) in zip(slots, slots[1:])]
    lows += [(slots[-1][1], waves.time[-1])]
    for start, stop in lows:
        inside = waves.window(start + EDGE, stop)
        assert np.any(inside)
        assert set(waves.code[inside]) == {32}, f"code {sorted(set(waves.code[inside]))} at {start:.3g} s"
        for pin in ["done", "cal_en"]:
            assert not np.any(waves.level[pin][inside]), f"{pin} high with pg low at {start:.3g} s"


# ---------------------------------------------------------------------------
# Decision cycles
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_one_strobe_per_decision(waves, slots, index):
    start, stop = slots[index]
    strobes = pulses(waves, "strobe", start, stop)
    assert len(strobes) == DECISIONS
    for low, high in strobes:
        assert high - low == pytest.approx(CYCLE, abs=EDGE)
        assert high < done_time(waves, start, stop) + EDGE


@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_chop_in_second_half_and_decision(waves, slots, index):
    start, stop = slots[index]
    strobes = pulses(waves, "strobe", start, stop)
    chops = pulses(waves, "chop", start, stop)
    assert len(chops) == len(strobes)
    for (low, high), (chop_on, chop_off) in zip(strobes, chops):
        assert chop_on == pytest.approx(low - 2 * CYCLE, abs=EDGE)
        assert chop_off == pytest.approx(high, abs=EDGE)


@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_rounding_window_steps_at_chop(waves, slots, index):
    start, stop = slots[index]
    final = SEARCHES[index][1]
    chop_on, chop_off = pulses(waves, "chop", start, stop)[-1]
    first_half = waves.window(chop_on - 2 * CYCLE + EDGE, chop_on - EDGE)
    second_half = waves.window(chop_on + EDGE, chop_off - EDGE)
    assert set(waves.code[first_half]) == {final}
    assert set(waves.code[second_half]) == {min(final + 1, 63)}


@pytest.mark.parametrize("index", range(len(SEARCHES)), ids=SEARCH_IDS)
def test_integrator_reset_cycle(waves, slots, index):
    start, stop = slots[index]
    strobes = pulses(waves, "strobe", start, stop)
    releases = waves.falls("int_rst", start, stop)
    restores = waves.rises("int_rst", start, stop)
    assert len(releases) == len(restores) == len(strobes)
    for (low, high), release, restore in zip(strobes, releases, restores):
        assert release == pytest.approx(low - 4 * CYCLE, abs=EDGE)
        assert restore == pytest.approx(high, abs=EDGE)
        reset_cycle = waves.window(release - CYCLE + EDGE, release - EDGE)
        assert np.any(reset_cycle) and np.all(waves.level["int_rst"][reset_cycle])


# ---------------------------------------------------------------------------
# Re-calibration request
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def request_search(waves, slots):
    start, stop = slots[REQUEST_SLOT]
    dones = waves.rises("done", start, stop)
    requests = waves.rises("cal_req", start, stop)
    assert len(dones) == 2, f"done rises {len(dones)} times in the request slot"
    assert len(requests) == 1 and dones[0] < requests[0] < dones[1]
    drops = waves.falls("done", requests[0], dones[1])
    assert len(drops) == 1, f"done falls {len(drops)} times after the request"
    return {"start": start, "stop": stop, "first": dones[0], "request": requests[0],
            "drop": drops[0], "second": dones[1]}


def test_request_ignored_while_done_is_low(waves, slots):
    start, stop = slots[1]
    assert len(waves.rises("cal_req", start, stop)) == 1
    assert len(waves.rises("done", start, stop)) == 1


def test_request_searches_again(waves, request_search):
    first = waves.code[waves.window(request_search["first"] + EDGE, request_search["request"])]
    second = waves.code[waves.window(request_search["second"] + EDGE, request_search["stop"])]
    assert set(first) == {REQUEST_CODES[0]}
    assert set(second) == {REQUEST_CODES[1]}


def test_request_drops_done_at_the_next_edge(waves, request_search):
    assert 0 < request_search["drop"] - request_search["request"] < CYCLE


def test_request_waits_at_code_32_unclocked(waves, request_search):
    drop = request_search["drop"]
    first_reset = waves.rises("phi_clk", drop, request_search["second"])[0]
    assert first_reset - drop == pytest.approx(WAIT_CYCLES * CYCLE, abs=EDGE)
    wait = waves.window(drop + EDGE, first_reset - EDGE)
    assert set(waves.code[wait]) == {32}
    assert np.all(waves.level["cal_en"][wait]), "cal_en low in the wait"


def test_request_done_in_time(waves, request_search):
    request, second = request_search["request"], request_search["second"]
    taken = waves.rises("clk", request)[0]
    assert second - request <= DONE_LIMIT
    assert second - taken == pytest.approx(REQUEST_CYCLES * CYCLE, abs=EDGE)
    assert len(pulses(waves, "strobe", request, second + EDGE)) == DECISIONS
