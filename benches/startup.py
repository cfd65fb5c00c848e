# ---------------------------------------------------------------------------
# startup.py       bias settling to its operating point after the supply ramp
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import first_rise
from measure.ngspice import MeasureError, column, read_table, read_values
from measure.post import run, run_folder

SUPPLY_MIN = 1.62
SUPPLY_SLACK = 1e-4

# start-up bands on the rails
RAIL_BAND_V = 0.01

# operating-point bands
REP_BAND_MV = 1.0
UNIT_BAND = 0.01

# The DAC gives about 31 nA at code 32 and -40 C, so a point below this has
# not started.
DAC_FLOOR_A = 10e-9

# controller start-up wait after power-good
PG_VOLTS = 1.55
CLOCK_US = 1.0
ENABLE_EDGE = 2
EDGE_SLACK_US = 0.1
WAIT_US = (2 + 26) * CLOCK_US

POINT_PARTS = ("rep_v", "vcm_v", "vddf_v", "dac_a", "unit_a")


def operating_points(path):
    """The sample's operating point and the one without mismatch, as printed by the deck."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    for number, line in enumerate(text.splitlines(), start=1):
        if line.strip() and not read_values(line):
            raise MeasureError(f"{path}:{number}: not a value in '{line.strip()[:60]}'")
    values = read_values(text)
    points = {}
    for kind in ("sample", "nominal"):
        point = {}
        for part in POINT_PARTS:
            name = f"{kind}_{part}"
            if name not in values:
                raise MeasureError(f"{path}: no value for {name}")
            point[part] = values[name]
        point["rep_offset_mv"] = (point["rep_v"] - point["vcm_v"]) * 1e3
        point["share"] = point["unit_a"] / max(point["dac_a"], DAC_FLOOR_A)
        point["unit_error_pct"] = (point["share"] - 1) * 100
        points[kind] = point
    return points


def enable_edge(time, source, clock, enable, power_good):
    """Time at which cal_en rises, checked against the controller's clock edge after pg."""
    threshold = clock.max() / 2
    if threshold <= 0:
        raise MeasureError("clk never rises")
    if np.interp(power_good, time, enable) > np.interp(power_good, time, source) / 2:
        raise MeasureError("cal_en is already high at pg")
    edge = first_rise(time, clock, threshold, after=power_good)
    for _ in range(ENABLE_EDGE - 1):
        edge = first_rise(time, clock, threshold, after=edge + CLOCK_US * 0.5e-6)

    # cal_en follows the supply, so it is read against half the supply.
    rise = first_rise(time, enable - source / 2, 0.0, after=power_good)
    if abs(rise - edge) > EDGE_SLACK_US * 1e-6:
        raise MeasureError(f"cal_en rises at {rise * 1e6:.3f} us, not at clock edge {ENABLE_EDGE} "
                           f"after pg at {edge * 1e6:.3f} us")
    return rise


def wrong_state(points, rep_offset, share, inside):
    """Why the bias ends in a wrong state, or "" where it reaches its operating point.

    The operating point without mismatch is printed for its own rows, which
    judge it against the loop's target."""
    for kind, point in points.items():
        if point["dac_a"] < DAC_FLOOR_A:
            return (f"the {kind} operating point has a DAC current of {point['dac_a'] * 1e9:.3f} nA, "
                    f"below {DAC_FLOOR_A * 1e9:g} nA, so the bias is off")
    target = points["sample"]
    if not inside:
        return (f"the run ends outside the operating point's bands: rep - vcm {rep_offset:.3f} mV against "
                f"{target['rep_offset_mv']:.3f} mV, unit current {share:.2%} of the DAC's against "
                f"{target['share']:.2%} (bands {REP_BAND_MV:g} mV and {UNIT_BAND:.0%}), so the bias has not settled")

    return ""


def settled_at(time, inside):
    """Time from which a state stays inside its bands to the end of the run."""
    outside = np.nonzero(~inside)[0]
    return float(time[outside[-1] + 1]) if len(outside) else float(time[0])


def main():
    folder = run_folder()
    table = read_table(folder / "startup.txt")
    points = operating_points(folder / "startup_op.txt")
    time = column(table, "time")

    # The clock starts on the source ahead of its resistance, because at a 1.62 V
    # corner the loaded pin never quite gets there. The slack keeps a source that
    # ends exactly on 1.62 V from missing the crossing.
    source = column(table, "v(vsrc)")
    supply_up = first_rise(time, source, min(SUPPLY_MIN, source[-1]) - SUPPLY_SLACK)
    power_good = first_rise(time, source, min(PG_VOLTS, source[-1]) - SUPPLY_SLACK)
    enabled = enable_edge(time, source, column(table, "v(clk)"), column(table, "v(cal_en)"), power_good)
    print(f"cal_en_after_pg_us = {(enabled - power_good) * 1e6:.3f}")

    # state against the sample's own operating point
    rep_offset = (column(table, "v(xreg.rep)") - column(table, "v(vcm)")) * 1e3
    unit = column(table, "i(vprobe)")
    dac = column(table, "i(viu)")

    # The DAC current follows the supply to the end of the ramp, so the unit
    # is judged against it and not against its own final current.
    target = points["sample"]
    share = unit / np.maximum(dac, DAC_FLOOR_A)
    rep_inside = np.abs(rep_offset - target["rep_offset_mv"]) <= REP_BAND_MV
    unit_inside = (dac >= DAC_FLOOR_A) & (np.abs(share - target["share"]) <= UNIT_BAND)

    # A wrong state is the circuit's failure, not the bench's, so it is
    # reported with no start-up time rather than as an error.
    wrong = wrong_state(points, rep_offset[-1], share[-1], rep_inside[-1] and unit_inside[-1])
    if wrong:
        print("start_failed = 1")
        print(f"startup: {wrong}")
    print(f"rep_offset_mv = {rep_offset[-1]:.3f}")
    print(f"unit_final_na = {unit[-1] * 1e9:.3f}")
    print(f"dac_final_na = {dac[-1] * 1e9:.3f}")
    print(f"vddf_final_v = {column(table, 'v(vddf)')[-1]:.4f}")
    print(f"vcm_final_v = {column(table, 'v(vcm)')[-1]:.4f}")
    for kind, point in points.items():
        print(f"{kind}_rep_offset_mv = {point['rep_offset_mv']:.3f}")
        print(f"{kind}_unit_error_pct = {point['unit_error_pct']:.3f}")

    if not (rep_inside[-1] and unit_inside[-1]):
        return

    # The start-up ends when vddf and vcm stay within their bands about the
    # sample's operating point. rep - vcm and the unit current settle to their
    # tighter bands later, and follow the supply until a slow ramp ends, so
    # their times are reported beside it. A state already inside its bands
    # when the supply passes 1.62 V counts as zero.
    rails = {name: np.abs(column(table, f"v({name})") - target[f"{name}_v"]) <= RAIL_BAND_V
             for name in ("vddf", "vcm")}
    settled = {name: settled_at(time, inside) for name, inside in rails.items()}
    settled["rep"] = settled_at(time, rep_inside)
    settled["unit"] = settled_at(time, unit_inside)
    delays = {name: max(0.0, (at - supply_up) * 1e6) for name, at in settled.items()}
    for name, delay in delays.items():
        print(f"t_{name}_us = {delay:.3f}")
    if wrong:
        return
    print(f"t_start_us = {max(delays['vddf'], delays['vcm']):.3f}")

    # The first decision resets the integrators after the synchroniser and the
    # wait, so the bias must have reached its tight bands by then. The earliest
    # end of the wait is taken, with pg rising just before a clock edge.
    after_pg = max(0.0, (max(settled.values()) - power_good) * 1e6)
    print(f"t_settled_after_pg_us = {after_pg:.3f}")
    print(f"wait_margin_us = {WAIT_US - after_pg:.3f}")


if __name__ == "__main__":
    run("startup", main)
