#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gm_array_layout.py   draws the transconductor array in klayout.db
# ---------------------------------------------------------------------------
"""Draws gm_array as one row of unit inverters under a bus of met2 lines.

Usage: python3 scripts/gm_array_layout.py [--out build/gds/gm_array.gds]
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import netlists  # noqa: E402

# ---------------------------------------------------------------------------
# SKY130 layers (GDS number, datatype)
# ---------------------------------------------------------------------------
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NPC    = (95, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
LABEL  = {MET1: (68, 5), MET2: (69, 5)}

# ---------------------------------------------------------------------------
# Unit geometry, nm
# ---------------------------------------------------------------------------
# The gate runs vertically, so W lies along y and every unit has the same
# height. Source and drain reach 0.29 um past the gate, as the schematic's
# ad and as assume.
PITCH       = 2700
DIFF_LEFT   = 910
WELL_TAP    = (200, 610)    # beside the pfet, for the 15 um latch-up rule
SIDE        = 290
GATE        = 1000
NFET_W      = 10000
PFET_W      = 20000
NFET_BOTTOM = 1600
PFET_BOTTOM = 13600
CUT         = 170
CONTACT_GAP = 55            # contact to gate
CONTACT_STEP = 400
STRIP       = 320           # met1 strips, wide enough for a via1
VSS_RAIL    = (200, 800)
VDDF_RAIL   = (34400, 35000)
NWELL_Y     = (13200, 35400)
GATE_PAD_Y  = 12400         # poly contact centre, between the two devices
BUS_Y0      = 15000
BUS_STEP    = 1600
BUS_WIDTH   = 600

GATE_LEFT   = DIFF_LEFT + SIDE
GATE_RIGHT  = GATE_LEFT + GATE
DIFF_RIGHT  = GATE_RIGHT + SIDE
SOURCE_X    = GATE_LEFT - CONTACT_GAP - CUT
SOURCE_MID  = SOURCE_X + CUT // 2
DRAIN_X     = GATE_RIGHT + CONTACT_GAP
GATE_X      = (GATE_LEFT + GATE_RIGHT) // 2
DRAIN_MID   = DRAIN_X + CUT // 2
TOP         = NWELL_Y[1]

# the array's ports on the bus, in the schematic's order
PORTS = ["inp", "inm", "xp", "xm", "yp", "ym", "rep_inp", "rep_inm", "rep_outp", "rep_outm", "vfilt"]
UNIT_LINE = re.compile(r"^x([a-z]+)(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+vddf\s+vss\s+inv_switched$")


class LayoutError(Exception):
    pass


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))


def cut_column(cell, layout, layer, left, bottom, top):
    """Square cuts up a column, at least 60 nm inside its ends."""
    count = (top - bottom - 2 * 60 - CUT) // CONTACT_STEP + 1
    start = bottom + (top - bottom - (count - 1) * CONTACT_STEP - CUT) // 2
    for index in range(count):
        y = start + index * CONTACT_STEP
        box(cell, layout, layer, left, y, left + CUT, y + CUT)


# ---------------------------------------------------------------------------
# Unit inverter with its taps and rails
# ---------------------------------------------------------------------------
def unit_cell(layout, name, source):
    cell = layout.create_cell(name)
    nfet = (NFET_BOTTOM, NFET_BOTTOM + NFET_W)
    pfet = (PFET_BOTTOM, PFET_BOTTOM + PFET_W)

    # wells and implants
    box(cell, layout, NWELL, 0, NWELL_Y[0], PITCH, NWELL_Y[1])
    box(cell, layout, NSDM, 0, nfet[0] - 125, PITCH, nfet[1] + 125)
    box(cell, layout, NSDM, 0, pfet[0] - 125, WELL_TAP[1] + 125, VDDF_RAIL[0])
    box(cell, layout, PSDM, WELL_TAP[1] + 125, pfet[0] - 125, PITCH, pfet[1] + 125)
    box(cell, layout, PSDM, 0, VSS_RAIL[0] - 125, PITCH, VSS_RAIL[1] + 125)
    box(cell, layout, NSDM, 0, VDDF_RAIL[0] - 125, PITCH, VDDF_RAIL[1] + 125)

    # devices and gate
    for bottom, top in (nfet, pfet):
        box(cell, layout, DIFF, DIFF_LEFT, bottom, DIFF_RIGHT, top)
        cut_column(cell, layout, LICON, SOURCE_X, bottom, top)
        cut_column(cell, layout, LICON, DRAIN_X, bottom, top)
        box(cell, layout, LI, DRAIN_X, bottom, DRAIN_X + CUT, top)
        cut_column(cell, layout, MCON, DRAIN_X, bottom, top)
    box(cell, layout, POLY, GATE_LEFT, nfet[0] - 250, GATE_RIGHT, pfet[1] + 250)

    # gate contact
    pad = (GATE_X - CUT // 2, GATE_PAD_Y - CUT // 2, GATE_X + CUT // 2, GATE_PAD_Y + CUT // 2)
    box(cell, layout, LICON, *pad)
    box(cell, layout, MCON, *pad)
    box(cell, layout, NPC, pad[0] - 100, pad[1] - 100, pad[2] + 100, pad[3] + 100)
    box(cell, layout, LI, pad[0], pad[1] - 120, pad[2], pad[3] + 120)

    # taps, with the nfet source strapped in li
    for rail in (VSS_RAIL, VDDF_RAIL):
        box(cell, layout, TAP, 200, rail[0], PITCH - 200, rail[1])
        box(cell, layout, LI, 200, rail[0] + 135, PITCH - 200, rail[1] - 135)
        middle = (rail[0] + rail[1]) // 2
        for x in (400, PITCH - 400 - CUT):
            box(cell, layout, LICON, x, middle - CUT // 2, x + CUT, middle + CUT // 2)
            box(cell, layout, MCON, x, middle - CUT // 2, x + CUT, middle + CUT // 2)
        box(cell, layout, MET1, 0, rail[0], PITCH, rail[1])
    box(cell, layout, TAP, WELL_TAP[0], pfet[0], WELL_TAP[1], VDDF_RAIL[0])
    strap = (WELL_TAP[0] + WELL_TAP[1] - CUT) // 2
    cut_column(cell, layout, LICON, strap, pfet[0], VDDF_RAIL[0])
    box(cell, layout, LI, strap, pfet[0], strap + CUT, VDDF_RAIL[1] - 135)
    box(cell, layout, LI, SOURCE_X, VSS_RAIL[0] + 135, SOURCE_X + CUT, nfet[1])

    # pfet source, to the vddf tap or up to the vfilt rail
    if source == "vddf":
        box(cell, layout, LI, SOURCE_X, pfet[0], SOURCE_X + CUT, VDDF_RAIL[1] - 135)
    else:
        box(cell, layout, LI, SOURCE_X, pfet[0], SOURCE_X + CUT, pfet[1])
        cut_column(cell, layout, MCON, SOURCE_X, *pfet)
        box(cell, layout, MET1, SOURCE_MID - STRIP // 2, pfet[0], SOURCE_MID + STRIP // 2, pfet[1])

    # gate and drain strips, for the vias to the bus
    box(cell, layout, MET1, GATE_X - STRIP // 2, GATE_PAD_Y - 200, GATE_X + STRIP // 2, pfet[1])
    box(cell, layout, MET1, DRAIN_MID - STRIP // 2, nfet[0], DRAIN_MID + STRIP // 2, pfet[1])
    return cell


# ---------------------------------------------------------------------------
# Placement order
# ---------------------------------------------------------------------------
def transconductors():
    """[(instance, {port of gm_cell: net})] and the gm_cell units as (group, gate port, drain port, source port)."""
    cell_ports = ["inp", "inm", "outp", "outm", "vfilt"]
    cells = []
    for line in netlists.gm_array():
        words = line.split()
        if words and words[0].startswith("xgm"):
            cells.append((words[0], dict(zip(cell_ports, words[1:6]))))
    units = [UNIT_LINE.match(line).groups() for line in netlists.gm_cell() if UNIT_LINE.match(line)]
    if (len(cells) != 4 or len(units) != 2 * netlists.MAIN_UNITS + 4 * netlists.LOAD_UNITS
            or any(source not in cell_ports for *_, source in units)):
        raise LayoutError("gm_cell or gm_array in scripts/netlists.py no longer has the expected shape")
    return cells, [(group, gate, drain, source) for group, _, gate, drain, source in units]


def spread(first, second):
    """Two equal lists, alternated."""
    return [item for pair in zip(first, second) for item in pair]


def split(units, count):
    """One output's units of one kind as (left, right, leftover left, leftover right).

    Main units come in one group. Load units come in a diode and a
    cross-coupled group, and each group puts a unit in mirrored places. With
    an odd count the last unit of each group is left over, and the two are
    mirrored against each other.
    """
    if len(units) == count:
        return units[:count // 2], units[count // 2:], [], []
    diode, cross, pairs = units[:count], units[count:], count // 2
    return (spread(diode[:pairs], cross[:pairs]), spread(diode[pairs:2 * pairs], cross[pairs:2 * pairs]),
            diode[2 * pairs:], cross[2 * pairs:])


def row_order():
    """Unit (gate, drain, name, pfet source) tuples from left to right.

    The row is mirror symmetric. Every main group, and the outp and outm
    halves of every transconductor, put half their units each side of the
    centre, so all share the centroid where the replica sits. Leftover load
    units of an odd count sit next to the replica, where they pull their
    groups' centroids least off the centre.
    """
    main, load, dummies = netlists.MAIN_UNITS, netlists.LOAD_UNITS, netlists.DUMMY_UNITS
    if main % 2 or dummies % 2:
        raise LayoutError(f"MAIN_UNITS ({main}) and DUMMY_UNITS ({dummies}) must be even, "
                          "so that each side of the centre takes half")
    cells, units = transconductors()
    left, right, left_over, right_over = [], [], [], []
    for instance, ports in cells:
        halves = {}
        for group, gate, drain, source in units:
            kind = "main" if gate in ("inp", "inm") else "load"
            halves.setdefault((drain, kind), []).append(
                (ports[gate], ports[drain], f"{instance}.{group}", ports[source]))
        for kind, count in (("main", main), ("load", load)):
            plus, minus = (split(halves[drain, kind], count) for drain in ("outp", "outm"))
            for side, a, b in ((left, plus[0], minus[0]), (right, plus[1], minus[1]),
                               (left_over, plus[2], minus[2]), (right_over, plus[3], minus[3])):
                side += spread(a, b)
    replica = [("rep_inm", "rep_outp", "rep.rb", "vddf"), ("rep_inp", "rep_outm", "rep.ra", "vddf")]
    left += left_over + replica * (main // 2)
    right += right_over + replica * (main // 2)
    dummy = [("vddf", "vss", "dummy", "vddf")] * (dummies // 2)
    return dummy + left + right[::-1] + dummy


# ---------------------------------------------------------------------------
# Array
# ---------------------------------------------------------------------------
def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {"vddf": unit_cell(layout, "inv_unit", "vddf"), "vfilt": unit_cell(layout, "inv_switched", "vfilt")}
    top = layout.create_cell("gm_array")
    order = row_order()
    width = len(order) * PITCH
    bus_y = {net: BUS_Y0 + index * BUS_STEP for index, net in enumerate(PORTS)}

    for index, (gate, drain, _, source) in enumerate(order):
        if source not in cells:
            raise LayoutError(f"unit {index} has its pfet source on {source}, which is neither vddf nor vfilt")
        x = index * PITCH
        top.insert(db.CellInstArray(cells[source].cell_index(), db.Trans(x, 0)))
        strips = [(gate, x + GATE_X, VDDF_RAIL[0]), (drain, x + DRAIN_MID, NFET_BOTTOM)]
        if source == "vfilt":
            strips.append((source, x + SOURCE_MID, None))
        for net, centre, rail_edge in strips:
            if net in bus_y:
                y = bus_y[net] + BUS_WIDTH // 2
                box(top, layout, VIA1, centre - 75, y - 75, centre + 75, y + 75)
            elif net == "vddf":
                box(top, layout, MET1, centre - STRIP // 2, PFET_BOTTOM + PFET_W - 200, centre + STRIP // 2, rail_edge + 100)
            elif net == "vss":
                box(top, layout, MET1, centre - STRIP // 2, VSS_RAIL[1] - 100, centre + STRIP // 2, rail_edge + 200)
            else:
                raise LayoutError(f"unit {index} connects to {net}, which is neither a port nor a rail")

    # bus and labels
    for net, y in bus_y.items():
        box(top, layout, MET2, 0, y, width, y + BUS_WIDTH)
        top.shapes(layout.layer(*LABEL[MET2])).insert(db.Text(net, 300, y + BUS_WIDTH // 2))
    for net, rail in (("vss", VSS_RAIL), ("vddf", VDDF_RAIL)):
        top.shapes(layout.layer(*LABEL[MET1])).insert(db.Text(net, 300, (rail[0] + rail[1]) // 2))

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return len(order), width, TOP


def main(argv):
    parser = argparse.ArgumentParser(description="Draws gm_array as GDS.")
    parser.add_argument("--out", default="build/gds/gm_array.gds", help="GDS file to write")
    args = parser.parse_args(argv)
    path = Path(args.out)
    if path.suffix.lower() != ".gds":
        parser.error(f"--out must name a .gds file, not {args.out}")
    if path.exists() and path.is_dir():
        parser.error(f"--out names a folder: {args.out}")
    try:
        units, width, height = draw(path)
    except LayoutError as error:
        sys.exit(f"gm_array_layout.py: {error}")
    print(f"wrote {path}: {units} units, {width / 1000:g} x {height / 1000:g} um")


if __name__ == "__main__":
    main(sys.argv[1:])
