#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mismatch_record.py   summary of a mismatch run of the cutoff
# ---------------------------------------------------------------------------
"""Writes the record of a mismatch run of the cutoff bench.

Usage: python3 scripts/mismatch_record.py RUN_FOLDER [RUN_FOLDER ...]
           --corners tt,ss_cold,ff_hot,ss_cold_rc_low,ff_hot_rc_high --samples 30
           --command "make mismatch" --revision REV [--output doc/mismatch.rst]

Each corner is read from the one run folder that holds it, so the locked
corners and the crossings can come from runs of different configurations.
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/channel.limits.toml"
BENCH = "cutoff"
FIGURE = "fc_khz"
TARGET_KHZ = 100.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
SEED_LINE = re.compile(r"(?mi)^\s*\.option\s+seed\s*=\s*(\d+)\b")
RULE = ".. " + "-" * 75


class RecordError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------
def cutoff_limits(path=LIMITS, name="fc"):
    """Min and max of a cutoff row of the specification: fc, or the stretch row fc_tight."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    for row in rows:
        if row.get("name") == name:
            if "min" not in row or "max" not in row:
                raise RecordError(f"{path}: row {name} has no min or max")
            return float(row["min"]), float(row["max"])
    raise RecordError(f"{path}: no row named {name}")


def read_figures(log):
    """Every 'name = number' line of a bench log. Other lines are kept out."""
    if not log.is_file():
        raise RecordError(f"missing log {log}")
    values = {}
    for number, line in enumerate(log.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise RecordError(f"{log}:{number}: unreadable figure: {line.strip()}") from error
        if not math.isfinite(value):
            raise RecordError(f"{log}:{number}: figure is not finite: {line.strip()}")
        if name in values:
            raise RecordError(f"{log}:{number}: {name} printed twice")
        values[name] = value
    return values


def read_seed(folder):
    for name in ("header.spice", "run.sp"):
        path = folder / name
        if path.is_file():
            match = SEED_LINE.search(path.read_text())
            if match:
                return int(match.group(1))
    raise RecordError(f"{folder}: no seed in header.spice or run.sp")


def read_sample(folder):
    """One sample: its seed, figures and, for a run that gave no cutoff, the reason."""
    if not folder.is_dir():
        raise RecordError(f"missing sample folder {folder}")
    figures = read_figures(folder / "command.log")
    sample = {"seed": read_seed(folder), "figures": figures, "fc_khz": None, "failure": None}
    if figures.get("calibrated") == 0:
        sample["failure"] = "did not calibrate"
    elif FIGURE not in figures:
        sample["failure"] = "run stopped before the cutoff"
    else:
        sample["fc_khz"] = figures[FIGURE]
    return sample


def corner_bench(folders, corner):
    """The bench folder of the one run that holds a corner."""
    benches = [Path(folder) / "spec" / BENCH for folder in folders]
    for bench in benches:
        if not bench.is_dir():
            raise RecordError(f"missing run folder {bench}")
    holding = [bench for bench in benches if any(bench.glob(f"{corner}_sample_*"))]
    if not holding:
        raise RecordError(f"missing sample folder for corner {corner} in {', '.join(map(str, benches))}")
    if len(holding) > 1:
        raise RecordError(f"corner {corner} is in more than one run: {', '.join(map(str, holding))}")
    return holding[0]


def read_run(folders, corners, samples):
    if isinstance(folders, (str, Path)):
        folders = [folders]
    run = {}
    for corner in corners:
        bench = corner_bench(folders, corner)
        run[corner] = {index: read_sample(bench / f"{corner}_sample_{index}")
                       for index in range(1, samples + 1)}
    return run


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def summarise(samples, limits):
    """Mean, sample sigma, worst sample and failures of one corner."""
    low, high = limits
    good = {index: sample["fc_khz"] for index, sample in samples.items() if sample["fc_khz"] is not None}
    failures = [(index, samples[index]["seed"], samples[index]["failure"])
                for index in sorted(samples) if samples[index]["failure"]]
    failures += [(index, samples[index]["seed"], f"cutoff {value:.2f} kHz outside the limit")
                 for index, value in sorted(good.items()) if not low <= value <= high]
    failures.sort()
    summary = {"runs": len(samples), "good": len(good), "failures": failures,
               "mean": None, "sigma": None, "worst": None}
    if good:
        worst = max(good, key=lambda index: (abs(good[index] - TARGET_KHZ), -index))
        summary["worst"] = (worst, samples[worst]["seed"], good[worst])
        summary["mean"] = sum(good.values()) / len(good)
    if len(good) >= 2:
        mean = summary["mean"]
        summary["sigma"] = math.sqrt(sum((value - mean) ** 2 for value in good.values()) / (len(good) - 1))
    return summary


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def number(value, digits=2):
    return "not computed" if value is None else f"{value:.{digits}f}"


def within(spread, limits):
    if spread is None:
        return "not computed"
    return "yes" if limits[0] <= spread[0] and spread[1] <= limits[1] else "no"


def corner_rows(summaries, limits, goal):
    rows = []
    for corner, summary in summaries.items():
        mean, sigma = summary["mean"], summary["sigma"]
        spread = None if sigma is None else (mean - 3 * sigma, mean + 3 * sigma)
        worst = summary["worst"]
        rows.append([
            corner, f"{summary['good']} of {summary['runs']}",
            number(mean), number(sigma),
            number(None if sigma is None else 100 * sigma / mean),
            "none" if worst is None else f"{worst[2]:.2f} (sample {worst[0]}, seed {worst[1]})",
            number(None if spread is None else spread[0]),
            number(None if spread is None else spread[1]),
            within(spread, limits),
            within(spread, goal),
            str(len(summary["failures"])),
        ])
    return rows


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def record(run, limits, command, revision, goal, minutes=None):
    low, high = limits
    summaries = {corner: summarise(samples, limits) for corner, samples in run.items()}
    count = len(next(iter(run.values())))
    lines = [RULE, ".. mismatch.rst   calibrated cutoff over mismatch samples", RULE, "",
             "=" * 38, "Calibrated cutoff with mismatch", "=" * 38, "",
             "1 Run", "=====", "",
             "The transconductor array is simulated from its extracted layout, and the",
             "other blocks from the schematic with estimated wire loads, with the",
             "controller cosimulated. Each sample is one run",
             "of the cutoff bench (the design configuration at the locked corners, the",
             "crossings configuration at the crossed corners): the calibration from the",
             "supply ramp, then the response at the code reached with the input common",
             "mode at vcm - 3 mV, vcm and vcm + 3 mV. The cutoff of a sample is the worst",
             "of the three cases, as in the fc row. Samples take the fixed seeds of the",
             "sign-off tool. The record was written by scripts/mismatch_record.py.", "",
             "The run is identified below.", ""]
    lines += list_table(["Item", "Value"],
                        [["Command", f"``{command}``"], ["Revision", revision],
                         ["Corners", ", ".join(run)], ["Samples a corner", str(count)]]
                        + ([] if minutes is None else [["Wall time", f"{minutes:.0f} minutes"]]), [20, 80])
    lines += ["", "2 Cutoff", "========", "",
              f"The calibrated cutoff at each corner is summarised below in kHz against the",
              f"specification's limit of {low:g} to {high:g} kHz and its stretch goal of",
              f"{goal[0]:g} to {goal[1]:g} kHz. Sigma is the sample standard deviation over the",
              "runs that gave a cutoff, and the worst sample is the one farthest from",
              f"{TARGET_KHZ:g} kHz.", ""]
    lines += list_table(["Corner", "Runs with a cutoff", "Mean", "Sigma", "Sigma, %", "Worst sample",
                         "Mean - 3 sigma", "Mean + 3 sigma", "Limit met at 3 sigma", "Goal met at 3 sigma",
                         "Failures"],
                        corner_rows(summaries, limits, goal), [8, 8, 7, 7, 7, 16, 8, 8, 8, 8, 6])
    lines += ["", "3 Failures", "==========", ""]
    failures = [(corner, *failure) for corner, summary in summaries.items() for failure in summary["failures"]]
    if failures:
        lines += ["The samples that failed are listed below.", ""]
        lines += list_table(["Corner", "Sample", "Seed", "Failure"],
                            [[corner, str(index), str(seed), reason] for corner, index, seed, reason in failures],
                            [15, 10, 10, 65])
    else:
        lines.append("Every sample calibrated and gave a cutoff within the limit.")
    lines += ["", "4 Samples", "=========", "",
              "The code reached and the cutoff of each sample are given below.", ""]
    rows = []
    for index in range(1, count + 1):
        row = [str(index)]
        for corner in run:
            sample = run[corner][index]
            code = sample["figures"].get("code")
            row.append("none" if code is None else f"{code:.0f}")
            row.append(sample["failure"] or f"{sample['fc_khz']:.2f}")
        rows.append(row)
    header = ["Sample"] + [f"{corner} {what}" for corner in run for what in ("code", "kHz")]
    lines += list_table(header, rows, [8] + [6, 10] * len(run))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="record of a mismatch run of the cutoff")
    parser.add_argument("run", nargs="+", help="the run folders of signoff sim (--out)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--samples", required=True, type=int)
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--output", default=str(ROOT / "doc/mismatch.rst"))
    parser.add_argument("--minutes", type=float, help="wall time of the runs")
    options = parser.parse_args(argv)
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        if not corners:
            raise RecordError("no corners given")
        if options.samples < 2:
            raise RecordError("at least 2 samples are needed for a sigma")
        text = record(read_run(options.run, corners, options.samples), cutoff_limits(),
                      options.command, options.revision, cutoff_limits(name="fc_tight"), options.minutes)
    except RecordError as error:
        sys.exit(f"mismatch_record: {error}")
    Path(options.output).write_text(text)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
