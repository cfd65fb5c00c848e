# ---------------------------------------------------------------------------
# test_mismatch_record.py   summary of a mismatch run of the cutoff
# ---------------------------------------------------------------------------
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
RUN = CASES / "mismatch_run"
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_record  # noqa: E402

LIMITS = (90.0, 110.0)
GOAL = (95.0, 105.0)
CROSSINGS = CASES / "mismatch_crossings_run"


def corner(name):
    return mismatch_record.read_run(RUN, [name], 3)[name]


# known answers
def test_limits_come_from_the_fc_row():
    assert mismatch_record.cutoff_limits() == LIMITS


def test_goal_comes_from_the_stretch_row():
    assert mismatch_record.cutoff_limits(name="fc_tight") == GOAL


def test_mean_and_sample_sigma():
    summary = mismatch_record.summarise(corner("tt"), LIMITS)
    assert summary["mean"] == pytest.approx(99.0)
    assert summary["sigma"] == pytest.approx(math.sqrt(39.0))


def test_worst_low_sample_first():
    assert mismatch_record.summarise(corner("tt"), LIMITS)["worst"] == (1, 1, 92.0)


def test_worst_low_sample_last_with_its_seed():
    assert mismatch_record.summarise(corner("ss_cold"), LIMITS)["worst"] == (3, 13, 92.0)


def test_worst_is_the_farthest_on_either_side():
    samples = {1: {"seed": 1, "fc_khz": 106.0, "failure": None},
               2: {"seed": 2, "fc_khz": 93.0, "failure": None}}
    assert mismatch_record.summarise(samples, LIMITS)["worst"] == (2, 2, 93.0)
    samples[1]["fc_khz"] = 108.0
    assert mismatch_record.summarise(samples, LIMITS)["worst"] == (1, 1, 108.0)


# failures
def test_failed_and_outside_samples_are_recorded():
    summary = mismatch_record.summarise(corner("ff_hot"), LIMITS)
    assert summary["good"] == 2
    assert [failure[:2] for failure in summary["failures"]] == [(1, 1), (2, 2)]
    assert summary["failures"][0][2] == "did not calibrate"
    assert "outside" in summary["failures"][1][2]
    assert summary["mean"] == pytest.approx(94.5)


def test_record_holds_figures_command_and_revision():
    run = mismatch_record.read_run(RUN, ["tt", "ss_cold", "ff_hot"], 3)
    text = mismatch_record.record(run, LIMITS, "make mismatch MISMATCH_SAMPLES=3", "abc1234", GOAL)
    assert "``make mismatch MISMATCH_SAMPLES=3``" in text
    assert "abc1234" in text
    assert "6.24" in text
    assert "92.00 (sample 3, seed 13)" in text
    assert "did not calibrate" in text


# bad input
def test_garbled_figure_fails():
    with pytest.raises(mismatch_record.RecordError, match="unreadable"):
        mismatch_record.read_figures(CASES / "mismatch_garbled.log")


def test_figure_printed_twice_fails():
    with pytest.raises(mismatch_record.RecordError, match="twice"):
        mismatch_record.read_figures(CASES / "mismatch_twice.log")


def test_missing_sample_fails():
    with pytest.raises(mismatch_record.RecordError, match="missing sample"):
        mismatch_record.read_run(RUN, ["tt"], 4)


def test_missing_seed_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run/spec/cutoff/tt_sample_2/header.spice").write_text("* tt sample 2\n")
    with pytest.raises(mismatch_record.RecordError, match="no seed"):
        mismatch_record.read_run(tmp_path / "run", ["tt"], 3)


def test_bad_run_leaves_the_old_record(tmp_path):
    output = tmp_path / "mismatch.rst"
    output.write_text("old record\n")
    with pytest.raises(SystemExit, match="missing run folder"):
        mismatch_record.main([str(tmp_path / "absent"), "--corners", "tt", "--samples", "3",
                              "--command", "make mismatch", "--revision", "abc1234",
                              "--output", str(output)])
    assert output.read_text() == "old record\n"


# corners from two runs
def test_corners_are_read_from_the_run_that_holds_them():
    run = mismatch_record.read_run([RUN, CROSSINGS], ["tt", "ss_cold_rc_low"], 3)
    assert list(run) == ["tt", "ss_cold_rc_low"]
    assert mismatch_record.summarise(run["ss_cold_rc_low"], LIMITS)["mean"] == pytest.approx(97.0)
    run = mismatch_record.read_run([CROSSINGS, RUN], ["tt", "ss_cold_rc_low"], 3)
    assert mismatch_record.summarise(run["tt"], LIMITS)["mean"] == pytest.approx(99.0)


def test_corner_in_no_run_fails():
    with pytest.raises(mismatch_record.RecordError, match="corner ff_hot_rc_high"):
        mismatch_record.read_run([RUN, CROSSINGS], ["ff_hot_rc_high"], 3)


def test_corner_in_two_runs_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "again")
    with pytest.raises(mismatch_record.RecordError, match="more than one run"):
        mismatch_record.read_run([RUN, tmp_path / "again"], ["tt"], 3)


def test_goal_is_judged_apart_from_the_limit():
    run = mismatch_record.read_run([RUN, CROSSINGS], ["ss_cold_rc_low"], 3)
    rows = mismatch_record.corner_rows({"ss_cold_rc_low": mismatch_record.summarise(run["ss_cold_rc_low"], LIMITS)},
                                       LIMITS, GOAL)
    # 97 +- 3 x 1: limit met, goal missed below
    assert rows[0][6:10] == ["94.00", "100.00", "yes", "no"]
    rows = mismatch_record.corner_rows({"ss_cold_rc_low": mismatch_record.summarise(run["ss_cold_rc_low"], LIMITS)},
                                       LIMITS, (93.0, 101.0))
    assert rows[0][8:10] == ["yes", "yes"]


def test_record_states_the_wall_time():
    run = mismatch_record.read_run([RUN, CROSSINGS], ["tt", "ss_cold_rc_low"], 3)
    text = mismatch_record.record(run, LIMITS, "make mismatch", "abc1234", GOAL, minutes=41.6)
    assert "42 minutes" in text
    assert "stretch goal of\n95 to 105 kHz" in text
