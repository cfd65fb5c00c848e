#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
"""Usage: python3 scripts/datasheet_plots.py RUN_FOLDER OUTPUT_FOLDER [--sample 1] [--variant RUN3_FOLDER]

RUN_FOLDER is the --out folder of `signoff run signoff/channel.toml`. The
frequency response and the code trajectory are taken from the channel
bench's runs at tt, ss_cold and ff_hot, one mismatch sample each. With
--variant, the variant's response at both ranges is drawn from the channel3
bench's runs of `signoff run signoff/channel3.toml`.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import figures  # noqa: E402
from measure.ngspice import MeasureError, column, read_table  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.4)
DPI = 110


def code_trajectory(table, vdd, period=1e-6, phase=0.0):
    """The code read from its six bits once a clock period, at times phase + k period
    after power-good, as time in us and code. The bench's clock rises half a period
    off these times, so no read falls on an edge."""
    time = column(table, "time")
    half = vdd / 2
    t_pg = figures.first_rise(time, column(table, "v(pg)"), half)
    first = np.ceil((t_pg - phase) / period) * period + phase
    reads = np.arange(first, time[-1], period)
    if len(reads) < 2:
        raise MeasureError("code trajectory: the run ends within a clock period of power-good")
    code = np.zeros(len(reads), dtype=int)
    for bit in range(6):
        code += (np.interp(reads, time, column(table, f"v(code{bit})")) > half).astype(int) << bit
    return (reads - t_pg) * 1e6, code


def run_folder(run, corner, sample):
    folder = Path(run) / "spec" / "channel" / f"{corner}_sample_{sample}"
    if not folder.is_dir():
        raise MeasureError(f"missing run folder {folder}")
    return folder


def variant_folder(run, corner, range30, sample):
    """The channel3 run at a corner, range and sample; the range may be written 1 or 1.0."""
    bench = Path(run) / "spec" / "channel3"
    pattern = re.compile(rf"{re.escape(corner)}_range30_{range30}(\.0)?_sample_{sample}")
    found = [folder for folder in sorted(bench.glob("*")) if pattern.fullmatch(folder.name)]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} run folders for {corner}, range30 {range30}, sample {sample} in {bench}")
    return found[0]


def plot_variant(plt, run, sample, output):
    responses = {}
    for corner in CORNERS:
        for range30 in (0, 1):
            table = read_table(variant_folder(run, corner, range30, sample) / "ac_cm0mv.txt")
            responses[corner, range30] = (column(table, "frequency").real,
                                          figures.magnitude_db(column(table, "response")))
    figure, axes = plt.subplots(figsize=(SIZE[0] * 1.2, SIZE[1]))
    for (corner, range30), (freq, gain) in responses.items():
        axes.semilogx(freq, gain, color=COLOURS[corner], linestyle="--" if range30 else "-",
                      label=f"{corner}, {'30' if range30 else '100'} kHz")
    axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e3, 2e6)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("Frequency, Hz")
    axes.set_ylabel("Gain, dB")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize="small", ncol=2)
    figure.tight_layout()
    figure.savefig(output / "datasheet_variant_response.png", dpi=DPI)
    print(f"wrote {output / 'datasheet_variant_response.png'}")


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("run")
    parser.add_argument("output")
    parser.add_argument("--sample", type=int, default=1)
    parser.add_argument("--variant", help="output folder of signoff run signoff/channel3.toml")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    try:
        responses, trajectories = {}, {}
        for corner, vdd in CORNERS.items():
            folder = run_folder(options.run, corner, options.sample)
            table = read_table(folder / "ac_cm0mv.txt")
            responses[corner] = (column(table, "frequency").real, figures.magnitude_db(column(table, "response")))
            trajectories[corner] = code_trajectory(read_table(folder / "calibration.txt"), vdd)
    except MeasureError as error:
        sys.exit(f"datasheet_plots: {error}")

    output = Path(options.output)
    output.mkdir(parents=True, exist_ok=True)

    # frequency response, whole and about the cutoff
    figure, (whole, detail) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for corner, (freq, gain) in responses.items():
        whole.semilogx(freq, gain, color=COLOURS[corner], label=corner)
        detail.semilogx(freq, gain, color=COLOURS[corner], label=corner)
    for axes, (low, high), (bottom, top) in ((whole, (1e3, 2e6), (-60, 5)), (detail, (3e4, 3e5), (-9, 1))):
        axes.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
        axes.set_xlim(low, high)
        axes.set_ylim(bottom, top)
        axes.set_xlabel("Frequency, Hz")
        axes.set_ylabel("Gain, dB")
        axes.grid(True, which="both", linewidth=0.3)
    ticks = [3e4, 5e4, 1e5, 2e5, 3e5]
    detail.set_xticks(ticks, [f"{tick / 1e3:g}k" for tick in ticks])
    detail.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    whole.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(output / "datasheet_response.png", dpi=DPI)

    # calibration trajectory
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (time, code) in trajectories.items():
        axes.step(time, code, where="post", color=COLOURS[corner], label=corner)
    axes.set_xlim(0, 90)
    axes.set_ylim(0, 64)
    axes.set_xlabel("Time after power-good, us")
    axes.set_ylabel("Code")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(output / "datasheet_calibration.png", dpi=DPI)
    print(f"wrote {output / 'datasheet_response.png'} and {output / 'datasheet_calibration.png'}")

    if options.variant:
        try:
            plot_variant(plt, options.variant, options.sample, output)
        except MeasureError as error:
            sys.exit(f"datasheet_plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
