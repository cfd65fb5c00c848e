# ---------------------------------------------------------------------------
# cal_frontend.py  integrated difference either side of balance
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.figures import first_rise
from measure.ngspice import MeasureError, column, read_table
from measure.post import run, run_folder

FILES = {"below": "cal_frontend_below.txt", "above": "cal_frontend_above.txt"}


def decision(path):
    """Code, integrated difference at the strobe fall, and whether comp went high."""
    table = read_table(path)
    time = column(table, "time")
    strobe = column(table, "v(strobe)")
    codes = np.unique(column(table, "code_column"))
    if len(codes) != 1 or codes[0] != round(codes[0]):
        raise MeasureError(f"{path}: code column does not hold one whole code")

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
    return {"code": int(codes[0]),
            "dv_mv": float(np.interp(fall, time, difference)) * 1e3,
            "comp": int(comp[-1] > (high + low) / 2)}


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

    # Balance lies between the codes only when the difference changes sign
    # from positive to negative.
    if not below["dv_mv"] > 0 > above["dv_mv"]:
        raise MeasureError(f"no balance between codes {below['code']} and {above['code']}: "
                           f"difference {below['dv_mv']:.3f} mV below, {above['dv_mv']:.3f} mV above")
    fraction = below["dv_mv"] / (below["dv_mv"] - above["dv_mv"])
    print(f"balance_code = {below['code'] + fraction:.3f}")


if __name__ == "__main__":
    run("cal_frontend", main)
