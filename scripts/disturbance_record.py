#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# disturbance_record.py   summary of the disturbance runs
# ---------------------------------------------------------------------------
"""Writes the record of the disturbance bench's runs.

Usage: python3 scripts/disturbance_record.py --group RUN_FOLDER CORNERS CASES [--group ...]
           --command "make disturbances" [--command ...] --revision REV [--output doc/disturbances.rst]
"""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "disturb"

CASES = {
    "ripple_100k": "50 mVpp sine at 100 kHz on the supply, from power-good to done",
    "ripple_997k": "50 mVpp sine at 997 kHz on the supply, from power-good to done",
    "tone_10k": "50 mVpp differential tone at 10 kHz at the input, through the whole calibration",
    "tone_95k": "50 mVpp differential tone at 95 kHz at the input, through the whole calibration",
    "step_up": "calibration at 1.62 V, then the code held and the supply at 1.98 V",
    "step_down": "calibration at 1.98 V, then the code held and the supply at 1.62 V",
    "brownout": "supply down to 1.2 V for 20 us after done, power-good following, then the second calibration",
}
SEARCH_CASES = ("ripple_100k", "ripple_997k", "tone_10k", "tone_95k")
FIGURES = ("code_clean", "code_disturbed", "code_step", "fc_clean_khz", "fc_disturbed_khz", "fc_shift_pct")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
RULE = ".. " + "-" * 75


class RecordError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading the runs
# ---------------------------------------------------------------------------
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


def failure_of(log):
    """The last line of a failed run's log, which holds the bench's reason."""
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def point_folder(run, corner, case):
    return Path(run) / "spec" / BENCH / f"{corner}_case_{case}"


def read_point(run, corner, case):
    """Figures of one case at one corner, or the reason it has none."""
    folder = point_folder(run, corner, case)
    if not folder.is_dir():
        raise RecordError(f"missing run folder {folder}")
    log = folder / "command.log"
    figures = read_figures(log)
    wanted = FIGURES + (("t_recover_us",) if case == "brownout" else ())
    missing = [name for name in wanted if name not in figures]
    point = {"corner": corner, "case": case, "folder": folder, "figures": figures, "failure": None}
    if missing:
        point["failure"] = f"no {', '.join(missing)}: {failure_of(log)}"
    elif figures["code_disturbed"] - figures["code_clean"] != figures["code_step"]:
        raise RecordError(f"{log}: code_step is not code_disturbed - code_clean")
    return point


def read_groups(groups):
    points = []
    for run, corners, cases in groups:
        corners = [name for name in corners.split(",") if name]
        cases = [name for name in cases.split(",") if name]
        if not corners or not cases:
            raise RecordError(f"{run}: no corners or no cases given")
        unknown = [name for name in cases if name not in CASES]
        if unknown:
            raise RecordError(f"unknown case {', '.join(unknown)}; the cases are {', '.join(CASES)}")
        if not (Path(run) / "spec" / BENCH).is_dir():
            raise RecordError(f"missing run folder {Path(run) / 'spec' / BENCH}")
        points += [read_point(run, corner, case) for case in cases for corner in corners]
    if not points:
        raise RecordError("no runs given")
    return points


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def within_one_code(point):
    """Whether a disturbed search ends within one code of the clean one; blank for the other cases."""
    if point["case"] not in SEARCH_CASES or point["failure"]:
        return ""
    return "yes" if abs(point["figures"]["code_step"]) <= 1 else "no"


def signed(value, digits):
    text = f"{value:.{digits}f}"
    return text if float(text) == 0 or text.startswith("-") else "+" + text


def result_rows(points):
    rows = []
    for point in points:
        figures = point["figures"]
        if point["failure"]:
            rows.append([point["case"], point["corner"], "failed", "", "", "", "", "", ""])
            continue
        rows.append([point["case"], point["corner"],
                     f"{figures['code_clean']:.0f}", f"{figures['code_disturbed']:.0f}",
                     signed(figures["code_step"], 0), f"{figures['fc_clean_khz']:.2f}",
                     f"{figures['fc_disturbed_khz']:.2f}", signed(figures["fc_shift_pct"], 2),
                     within_one_code(point)])
    return rows


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def record(points, groups, command, revision):
    lines = [RULE, ".. disturbances.rst   calibration under supply and input disturbances", RULE, "",
             "=" * 42, "Calibration under disturbances", "=" * 42, "",
             "1 Run", "=====", "",
             "Each case is one run of the disturb bench of the design configuration",
             "(benches/channel.py disturb), which calibrates the channel from the supply",
             "ramp as the channel bench does and then measures the cutoff at the code",
             "reached, with the input common mode at vcm. The transconductor array is",
             "simulated from its extracted layout, the other blocks from the schematic",
             "with estimated wire loads, and the controller is cosimulated. No mismatch",
             "is drawn. This record is generated by scripts/disturbance_record.py from",
             "the runs named below and is not edited by hand.", ""]
    lines += list_table(["Item", "Value"],
                        [["Command", f"``{one}``"] for one in ([command] if isinstance(command, str) else command)]
                        + [["Revision", revision]]
                        + [[f"Run folder, {corners}", f"{relative(run)} (cases {cases.replace(',', ', ')})"]
                           for run, corners, cases in groups], [25, 75])
    lines += ["", "2 Cases", "=======", "",
              "The cases are defined below. In the search cases the clean figures come",
              "from the plain calibration at the same corner, in the step cases from the",
              "supply of the calibration, and in the brown-out from the first calibration",
              "of the same run. The ripple's phase is zero at the start of the supply",
              "ramp, and the ripple stops when done rises.", ""]
    used = list(dict.fromkeys(point["case"] for point in points))
    lines += list_table(["Case", "Disturbance"], [[name, CASES[name]] for name in used], [20, 80])
    lines += ["", "3 Codes and cutoffs", "===================", "",
              "The code and the cutoff at vcm, clean and disturbed, are given below. The",
              "shift is that of the disturbed cutoff against the clean one. A search case",
              "meets its goal when the disturbed search ends within one code of the",
              "clean one.", ""]
    lines += list_table(["Case", "Corner", "Code, clean", "Code, disturbed", "Code step",
                         "fc clean, kHz", "fc disturbed, kHz", "Shift, %", "Within one code"],
                        result_rows(points), [14, 10, 9, 10, 8, 11, 12, 9, 9])
    brownouts = [point for point in points if point["case"] == "brownout" and not point["failure"]]
    if brownouts:
        lines += ["", "4 Brown-out", "===========", "",
                  "After a brown-out the controller searches again from the reset code, and",
                  "the filter output must be ignored until done is high again. The time from",
                  "power-good's return to the second done is given below.", ""]
        lines += list_table(["Corner", "First done after power-good, µs", "Second done after power-good's return, µs"],
                            [[point["corner"], f"{point['figures']['t_done_us']:.2f}",
                              f"{point['figures']['t_recover_us']:.2f}"] for point in brownouts], [20, 40, 40])
    failed = [point for point in points if point["failure"]]
    lines += ["", f"{5 if brownouts else 4} Failures", "==========", ""]
    if failed:
        lines += ["The runs that gave no figures are listed below.", ""]
        lines += list_table(["Case", "Corner", "Reason", "Log"],
                            [[point["case"], point["corner"], point["failure"],
                              relative(point["folder"] / "command.log")] for point in failed], [15, 10, 50, 25])
    else:
        lines.append("Every run gave its figures.")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="record of the disturbance runs")
    parser.add_argument("--group", nargs=3, action="append", required=True, metavar=("RUN", "CORNERS", "CASES"),
                        help="a run folder of signoff sim (--out), its corners and its cases")
    parser.add_argument("--command", required=True, action="append", help="a command that made the runs, once for each")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--output", default=str(ROOT / "doc/disturbances.rst"))
    options = parser.parse_args(argv)
    try:
        text = record(read_groups(options.group), options.group, options.command, options.revision)
    except RecordError as error:
        sys.exit(f"disturbance_record: {error}")
    Path(options.output).write_text(text)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
