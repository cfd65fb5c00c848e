#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_record.py   long records of the channel on the model
# ---------------------------------------------------------------------------
"""Writes the record of the model_records bench.

Usage: python3 scripts/model_record.py RUN_FOLDER --corners tt,ss_cold,ff_hot
           --command "make model-records" --revision REV [--output doc/model_records.rst]
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from mismatch_record import RULE, RecordError, list_table  # noqa: E402

BENCH = "model_records"
ROOM_C = 27
SHOWN_TEMPS = (-40, 0, 27, 85)


# ---------------------------------------------------------------------------
# Reading the run
# ---------------------------------------------------------------------------
def read_records(path):
    """Drift rows (vdd, temp, code, fc, gain) and spread rows (scale, code, fc, balance)."""
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    drift, spread = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if words and words[0] == "drift" and len(words) == 6:
                drift.append((float(words[1]), int(words[2]), int(words[3]), float(words[4]), float(words[5])))
            elif words and words[0] == "spread" and len(words) == 5:
                spread.append((float(words[1]), int(words[2]), float(words[3]), float(words[4])))
            else:
                raise ValueError
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable line: {line.strip()[:60]}") from None
    if not drift or not spread:
        raise RecordError(f"{path}: no drift or no spread rows")
    supplies = sorted({row[0] for row in drift})
    for vdd in supplies:
        temps = [row[1] for row in drift if row[0] == vdd]
        if ROOM_C not in temps or any(temp not in temps for temp in SHOWN_TEMPS):
            raise RecordError(f"{path}: the drift at {vdd:g} V lacks one of {SHOWN_TEMPS} C")
        if len({row[2] for row in drift if row[0] == vdd}) != 1:
            raise RecordError(f"{path}: the code moved during the drift sweep at {vdd:g} V")
    return drift, spread


def read_run(folder, corners):
    bench = Path(folder) / "spec" / BENCH
    if not bench.is_dir():
        raise RecordError(f"missing run folder {bench}")
    return {corner: read_records(bench / corner / "records.txt") for corner in corners}


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def drift_rows(run):
    rows = []
    for corner, (drift, _) in run.items():
        for vdd in sorted({row[0] for row in drift}):
            sweep = {row[1]: row for row in drift if row[0] == vdd}
            room = sweep[ROOM_C][3]
            changes = [(row[3] / room - 1) * 100 for row in sweep.values()]
            rows.append([corner, f"{vdd:.2f}", str(sweep[ROOM_C][2])]
                        + [f"{sweep[temp][3]:.1f}" for temp in SHOWN_TEMPS]
                        + [f"{min(changes):+.1f} to {max(changes):+.1f}"])
    return rows


def spread_rows(run):
    scales = sorted({row[0] for _, spread in run.values() for row in spread})
    rows = []
    for scale in scales:
        row = [f"{scale:.2f}"]
        for corner, (_, spread) in run.items():
            match = [entry for entry in spread if entry[0] == scale]
            if len(match) != 1:
                raise RecordError(f"{corner}: the spread {scale:.2f} appears {len(match)} times")
            row += [str(match[0][1]), f"{match[0][2]:.1f}"]
        rows.append(row)
    return rows


def record(run, command, revision):
    lines = [RULE, ".. model_records.rst   long records of the channel on the model", RULE, "",
             "=" * 34, "Long records on the model", "=" * 34, "",
             "1 Run", "=====", "",
             "Every figure of this record comes from the real-number model, not from the",
             "transistors. At each process corner the model bench runs the blocks (the",
             "DAC and replica over codes, at -40, 27 and 85 C and at both supply ends,",
             "the array's two-port, the MIM squares and the test voltages) and fits the",
             "model's parameters. The model is then calibrated by sar_ctrl in Icarus.",
             "Between the fit points the model follows its own equations, so a figure",
             "away from the corner's temperature and supply rests on the fitted laws.",
             "The record was written by scripts/model_record.py.", "",
             "The run is identified below.", ""]
    lines += list_table(["Item", "Value"],
                        [["Command", f"``{command}``"], ["Revision", revision],
                         ["Corners", ", ".join(run)]], [20, 80])
    lines += ["", "2 Cutoff over temperature and supply", "====================================", "",
              "The channel is calibrated once at 27 C at each supply, and its code is then",
              "held while the temperature moves from -40 to 85 C in 5 C steps. The cutoff is",
              "given below in kHz, with its change from the value at 27 C over the sweep.", ""]
    lines += list_table(["Process corner", "vdd, V", "Code"] + [f"{temp} C" for temp in SHOWN_TEMPS]
                        + ["Change over -40 to 85 C, %"], drift_rows(run), [12, 8, 8, 10, 10, 10, 10, 20])
    lines += ["", "3 Code against the reference current", "====================================", "",
              "The PTAT reference is scaled from 0.70 to 1.30 times its 40 nA at 27 C, and",
              "the channel is calibrated at 27 C and 1.8 V. The code reached and the",
              "calibrated cutoff in kHz are given below. A code of 0 or 63 means that the",
              "search ran out of range.", ""]
    header = ["Reference scale"] + [f"{corner} {what}" for corner in run for what in ("code", "kHz")]
    lines += list_table(header, spread_rows(run), [10] + [8, 10] * len(run))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="record of the model_records bench")
    parser.add_argument("run", help="the run folder of signoff sim (--out)")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--command", required=True)
    parser.add_argument("--revision", required=True)
    parser.add_argument("--output", default=str(ROOT / "doc/model_records.rst"))
    options = parser.parse_args(argv)
    corners = [corner for corner in options.corners.split(",") if corner]
    try:
        if not corners:
            raise RecordError("no corners given")
        text = record(read_run(options.run, corners), options.command, options.revision)
    except RecordError as error:
        sys.exit(f"model_record: {error}")
    Path(options.output).write_text(text)
    print(f"wrote {options.output}")


if __name__ == "__main__":
    main(sys.argv[1:])
