#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drift_slope.py   held-code cutoff over temperature against reference slope
# ---------------------------------------------------------------------------
"""Runs the channel at a held code from -40 to 85 C with the reference current
scaled as (T / 300.15 K) ** exponent, and prints the cutoff's drift from 27 C.

Usage, from the project root, with the settings of channel.py:
    python3 benches/drift_slope.py [--code N] [--exponents 0,0.5,1]

Exponent 1 is the PTAT pin current of the specification. The other exponents
are bench cases only: they show which slope the unit's gm would need.
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel as bench  # noqa: E402
from measure import figures  # noqa: E402
from measure.ngspice import MeasureError, column, read_table  # noqa: E402

ROOM_C = 27.0
ENDS_C = (-40.0, 85.0)
REFERENCE_LINE = re.compile(r"(?m)^(biptat iptat 0 i = )(\S+)( \*)")


def reference_amps(temp, exponent):
    return 40e-9 * ((temp + 273.15) / 300.15) ** exponent


def with_reference(deck, amps):
    """The deck with its reference current set to amps at the deck's temperature."""
    text, count = REFERENCE_LINE.subn(lambda match: f"{match[1]}{amps:.6e}{match[3]}", deck)
    if count != 1:
        raise bench.BenchError(f"the deck holds {count} reference sources, not one")
    return text


def drift_pct(cutoffs):
    """Drift of the cutoff from 27 C at each temperature end, in percent."""
    if ROOM_C not in cutoffs:
        raise bench.BenchError("no cutoff at 27 C")
    room = cutoffs[ROOM_C]
    if not room > 0:
        raise bench.BenchError(f"cutoff at 27 C is {room}")
    return {temp: (cutoffs[temp] / room - 1) * 100 for temp in ENDS_C}


def zero_drift_exponent(drifts):
    """Reference exponent at which the drift crosses zero, by linear interpolation.

    drifts maps each exponent to its drift in percent. Returns None when the
    cases never change sign.
    """
    points = sorted(drifts.items())
    for (low, low_drift), (high, high_drift) in zip(points, points[1:]):
        if low_drift == 0:
            return low
        if (low_drift < 0) != (high_drift < 0):
            return low + (high - low) * low_drift / (low_drift - high_drift)
    if points and points[-1][1] == 0:
        return points[-1][0]
    return None


def cutoff_at(settings, temp, code, exponent, name):
    analysis = f"""ac dec 40 100 2meg
let response = v(outp) - v(outm)
wrdata {name}.txt response"""
    title = f"frequency response at code {code}, reference exponent {exponent:g}, {temp:g} C"
    rails = {"vddf": 1.2, "vcm": 0.4}
    deck = bench.held_deck(settings, temp, code, rails, analysis, title)
    bench.run(with_reference(deck, reference_amps(temp, exponent)), name, settings)
    table = read_table(settings["dir"] / f"{name}.txt")
    return bench.response_figures(column(table, "frequency").real,
                                  figures.magnitude_db(column(table, "response")))[0]


def exponent_list(text):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"exponents {text!r}: numbers separated by commas") from None
    if len(values) < 2 or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"exponents {text!r}: two or more, each once")
    return values


def main(argv):
    parser = argparse.ArgumentParser(description="held-code drift against reference slope")
    parser.add_argument("--code", type=int, default=bench.RESET_CODE)
    parser.add_argument("--exponents", type=exponent_list, default=[0.0, 0.5, 1.0])
    options = parser.parse_args(argv)
    if not 0 <= options.code <= 63:
        parser.error(f"code {options.code}: 0 to 63")
    try:
        settings = bench.environment()
        cold, hot = {}, {}
        room = None
        for exponent in options.exponents:
            cutoffs = {temp: cutoff_at(settings, temp, options.code, exponent, f"ac_e{exponent:g}_t{temp:g}")
                       for temp in (ENDS_C[0], ROOM_C, ENDS_C[1])}
            drifts = drift_pct(cutoffs)
            cold[exponent], hot[exponent] = drifts[ENDS_C[0]], drifts[ENDS_C[1]]
            tag = f"{exponent:g}".replace(".", "p")
            if room is None:
                # every exponent gives 40 nA at 27 C
                room = cutoffs[ROOM_C]
                print(f"fc_room_khz = {room / 1e3:.3f}")
            print(f"drift_cold_e{tag}_pct = {cold[exponent]:.3f}")
            print(f"drift_hot_e{tag}_pct = {hot[exponent]:.3f}")
        for end, drifts in (("cold", cold), ("hot", hot)):
            exponent = zero_drift_exponent(drifts)
            print(f"zero_drift_found_{end} = {int(exponent is not None)}")
            if exponent is not None:
                print(f"zero_drift_exponent_{end} = {exponent:.3f}")
    except (bench.BenchError, MeasureError) as error:
        sys.exit(f"drift_slope: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
