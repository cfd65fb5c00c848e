# ---------------------------------------------------------------------------
# cal_frontend.py  integrated difference either side of balance and between
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import first_rise
from measure.ngspice import MeasureError, column, read_table
from measure.post import run, run_folder

FILES = {"below": "cal_frontend_below.txt", "above": "cal_frontend_above.txt"}
LOWER = "cal_frontend_lower.txt"
HALF = {"half": "cal_frontend_half.txt", "half_reverse": "cal_frontend_half_reverse.txt"}


def whole_code(path, table, name):
    codes = np.unique(column(table, name))
    if len(codes) != 1 or codes[0] != round(codes[0]):
        raise MeasureError(f"{path}: {name} does not hold one whole code")
    return int(codes[0])


def decision(path):
    """Code, integrated difference at the strobe fall, and whether comp went high."""
    table = read_table(path)
    time = column(table, "time")
    strobe = column(table, "v(strobe)")
    code = whole_code(path, table, "code_column")
    late = whole_code(path, table, "late_column") if "late_column" in table else code

    # The strobe swings rail to rail, so its own extremes give the threshold.
    high, low = strobe.max(), strobe.min()
    if high - low < 0.5:
        raise MeasureError(f"{path}: strobe never falls")
    fall = first_rise(time, -strobe, -(high + low) / 2)

    # The latch shows the previous decision until the strobe falls, so the
    # decision is read at the end of the run, before the strobe rises again.
    comp = column(table, "v(comp)")
    if time[-1] <= fall or strobe[-1] > (high + low) / 2:
        raise MeasureError(f"{path}: run ends before the decision is latched")
    difference = column(table, "v(intp)") - column(table, "v(intm)")
    return {"code": code, "late": late,
            "dv_mv": float(np.interp(fall, time, difference)) * 1e3,
            "comp": int(comp[-1] > (high + low) / 2)}


def half_steps(folder, below, above):
    """Integrated differences of the half-step decisions and the fraction of a step each reaches."""
    orders = {"half": (below["code"], above["code"]), "half_reverse": (above["code"], below["code"])}
    figures = {}
    for name, (first, second) in orders.items():
        result = decision(folder / HALF[name])
        if (result["code"], result["late"]) != (first, second):
            raise MeasureError(f"{HALF[name]}: codes {result['code']} then {result['late']}, "
                               f"expected {first} then {second}")
        figures[name] = result["dv_mv"]
    step = below["dv_mv"] - above["dv_mv"]
    if step <= 0:
        raise MeasureError(f"no step between codes {below['code']} and {above['code']}: "
                           f"{below['dv_mv']:.3f} mV below, {above['dv_mv']:.3f} mV above")
    for name, dv in figures.items():
        print(f"dv_{name}_mv = {dv:.3f}")
    for name, dv in figures.items():
        print(f"fraction_{name} = {(below['dv_mv'] - dv) / step:.3f}")


def main():
    folder = run_folder()
    below, above = (decision(folder / name) for name in FILES.values())
    if above["code"] != below["code"] + 1:
        raise MeasureError(f"codes {below['code']} and {above['code']} are not neighbours")

    print(f"dv_below_mv = {below['dv_mv']:.3f}")
    print(f"dv_above_mv = {above['dv_mv']:.3f}")
    print(f"dv_lsb_mv = {below['dv_mv'] - above['dv_mv']:.3f}")
    print(f"comp_below = {below['comp']}")
    print(f"comp_above = {above['comp']}")

    # Balance lies between two codes only where the difference changes sign
    # from positive to negative. The code below the search's end is read
    # too, for a search that ended one code high.
    pairs = [(below, above)]
    lower_path = folder / LOWER
    if lower_path.is_file():
        lower = decision(lower_path)
        if lower["code"] != below["code"] - 1:
            raise MeasureError(f"codes {lower['code']} and {below['code']} are not neighbours")
        print(f"dv_lower_mv = {lower['dv_mv']:.3f}")
        pairs.append((lower, below))
    elif below["code"] > 0:
        raise MeasureError(f"{lower_path}: no such file")
    for first, second in pairs:
        if first["dv_mv"] > 0 >= second["dv_mv"]:
            fraction = first["dv_mv"] / (first["dv_mv"] - second["dv_mv"])
            print(f"search_high = {int(first is not below)}")
            print(f"balance_code = {first['code'] + fraction:.3f}")
            half_steps(folder, below, above)
            return
    raise MeasureError(f"no balance between codes {pairs[-1][0]['code']} and {above['code']}: "
                       f"difference {below['dv_mv']:.3f} mV at {below['code']}, {above['dv_mv']:.3f} mV above")


if __name__ == "__main__":
    run("cal_frontend", main)
