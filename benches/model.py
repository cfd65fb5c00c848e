#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   real-number model against the transistors
# ---------------------------------------------------------------------------
"""Takes the model's parameters from block runs, calibrates the model with
sar_ctrl in Icarus, and compares its cutoff with the transistor biquad.

Usage, from the project root:
    python3 benches/model.py model              the sign-off bench
    python3 benches/model.py model3             the same for the third-order variant
    python3 benches/model.py params FILE        block runs and parameters alone
    python3 benches/model.py records            the long records, on the model

The sign-off tool sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD
and SIGNOFF_TEMP, and for model3 SIGNOFF_RANGE30. Run by hand, give them in the
environment as well.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import cal_netlists  # noqa: E402
from cal_frontend import decision  # noqa: E402
import netlists  # noqa: E402
from channel import SOURCE_OHMS, OUTPUT_LOAD, VCM_LOAD, BenchError, environment, iptat_amps, run  # noqa: E402
from channel import header as channel_header  # noqa: E402
from measure import figures  # noqa: E402
from measure.modelfit import (fit_slope_and_specific_current, fit_temperature_coefficient,  # noqa: E402
                              fitted_gm, parse_values)
from measure.icarus import simulate  # noqa: E402
from measure.ngspice import MeasureError, column, read_table  # noqa: E402

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------
FIT_CODES = (0, 16, 32, 48, 63)
PAIR_CODE = 32                  # code of the array's two-port run
PAIR_HZ = 100e3                 # near the cutoff, where C1 and C2 act
REPLICA_HZ = 1e3
TEMPS = (-40.0, 27.0, 85.0)
VDDS = (1.62, 1.98)
COMPARE_CODES = (0, 63)         # transistor comparison besides the reached code
TRANSFER_STEPS = (1, -5, -11)   # front-end codes about the ideal balance
INTEGRATE_CYCLES = 4
CLOCK_HZ = 1e6
MODEL_SOURCES = ["model/aaf_core_model.sv", "model/tb_model_cal.sv", "rtl/sar_ctrl.sv"]
POINT_SOURCES = ["model/aaf_core_model.sv", "model/tb_model_point.sv"]
RECORD_SOURCES = ["model/aaf_core_model.sv", "model/tb_model_records.sv", "rtl/sar_ctrl.sv"]

BIAS = ["cells/bias_reg.spice", "cells/biquad.spice"]


class Filter:
    """The transistor filter that a bench compares with the model."""

    def __init__(self, order, array, filter, instance, core, nodes, hierarchy, range30=0):
        self.order = order
        self.array = array
        self.filter = filter
        self.instance = instance
        self.core = core
        self.nodes = nodes
        self.hierarchy = hierarchy
        self.range30 = range30

    def node_ports(self):
        return " ".join(f"{node}p {node}m" for node in self.nodes)

    def filter_ports(self):
        """Ports of the filter between its outputs' replica pins and cal_en."""
        return "r30 r30b vcm " if self.order == 3 else ""

    def range_drive(self):
        if self.order == 2:
            return ""
        return f"""
* range banks, {"in" if self.range30 else "out"}
vr30   r30  0 {{vdd*{self.range30}}}
vr30b  r30b 0 {{vdd*{1 - self.range30}}}
"""


CHANNEL = Filter(2, "gm_array", "biquad", "xbq", "cells/aaf_core.spice", ("x", "y"), BIAS)


def variant(range30):
    return Filter(3, "gm_array3", "filt3", "xfilt", "cells/aaf3_core.spice", ("a", "x", "y"),
                  ["cells/bias_reg.spice", "cells/filt3.spice"], range30)


def range_setting(environ):
    """The variant's range from SIGNOFF_RANGE30, which must be 0 or 1."""
    text = environ.get("SIGNOFF_RANGE30")
    if text is None:
        raise BenchError("SIGNOFF_RANGE30 is not set; the variant runs at range30 0 or 1")
    # signoff writes a value given with --at as a float, so 1.0 stands for 1
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_RANGE30 is {text!r}, not 0 or 1")
    return int(value)


PARKED_REPLICA = """* replica parked as the front end parks it after done
vrip   rep_inp vddf 0
vrim   rep_inm vddf 0
rrop   rep_outp 0 1meg
rrom   rep_outm 0 1meg
"""


def header(settings, temp=None, circuit=CHANNEL):
    return channel_header(settings, temp, circuit.hierarchy)


def code_sources():
    lines = ["* code, held by the bench"]
    for bit in range(5, -1, -1):
        level = f"floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)})"
        lines.append(f"vc{bit} d{bit} 0 {{vdd*({level})}}")
        lines.append(f"rc{bit} d{bit} code{bit} {SOURCE_OHMS:g}")
    return "\n".join(lines) + "\n"


def bias_block():
    return f"""
* supply, reference and bias
vsup   vdd 0 {{vdd}}
biptat iptat 0 i = {{40n*(temper+273.15)/300.15}} * (1 - exp(-max(v(iptat),0)/0.025))
{code_sources()}
xdac   iptat code5 code4 code3 code2 code1 code0 idac_out itail vdd 0 idac6
vidac  idac_out idac 0
xreg   idac itail vcm vddf vddf vdd 0 bias_reg
cvcm   vcm 0 {VCM_LOAD}
edrv   drv 0 vcm 0 1
"""


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------
def replica_deck(settings, temp, points, circuit=CHANNEL):
    """DAC current and replica gm at (code, vdd) points, and the filter nodes' levels."""
    loop = []
    for index, (code, vdd) in enumerate(points):
        loop.append(f"""alterparam code = {code}
alterparam vdd = {vdd:g}
reset
op
let idac_a = i(vidac)
echo point{index}_code = {code}
echo point{index}_vdd = {vdd:g}
echo point{index}_idac_a = $&idac_a
""")
        for node in circuit.node_ports().split():
            loop.append(f"let level = v({node})\necho point{index}_{node}_v = $&level\n")
        loop.append(f"""ac lin 1 {REPLICA_HZ:g} {REPLICA_HZ:g}
let gm = abs(real(i(vrop))) + abs(real(i(vrom)))
echo point{index}_gm_s = $&gm
""")
    return f"""* model block: DAC current and replica gm at {temp:g} C
{header(settings, temp, circuit)}
.param code = 32
{bias_block()}
* array with its inputs at vcm and the filter nodes at their own levels
xarr   drv drv {circuit.node_ports()} rep_inp rep_inm rep_outp rep_outm vddf vddf 0 {circuit.array}

* replica gates driven about vcm, outputs held at vcm as the integrator holds them
vrip   rip_s drv dc 0 ac 0.5
vrim   rim_s drv dc 0 ac 0.5 180
rrip   rip_s rep_inp {SOURCE_OHMS:g}
rrim   rim_s rep_inm {SOURCE_OHMS:g}
vrop   rep_outp drv 0
vrom   rep_outm drv 0

.control
set num_threads=1
echo points = {len(points)}
{''.join(loop)}
.endc
.end
"""


def pair_deck(settings, levels, circuit=CHANNEL):
    """The array's admittances at the filter nodes, driven one port at a time.

    The nodes are held at the levels that they take when free, so the
    sources carry no DC current."""
    ports = ("in",) + circuit.nodes
    runs = []
    for port in ports:
        lines = [f"alterparam drive_{name} = {int(name == port)}" for name in ports]
        lines += ["reset", f"ac lin 1 {PAIR_HZ:g} {PAIR_HZ:g}"]
        lines += [f"let i{node} = (i(v{node}p) - i(v{node}m)) / 2" for node in circuit.nodes]
        for node in circuit.nodes:
            lines += [f"let i{node}_re = real(i{node})", f"let i{node}_im = imag(i{node})"]
        for node in circuit.nodes:
            lines += [f"echo {port}_i{node}_re = $&i{node}_re", f"echo {port}_i{node}_im = $&i{node}_im"]
        runs.append("\n".join(lines) + "\n")
    drives = "\n".join(f".param drive_{name} = 0" for name in ports)
    sources = []
    for node in circuit.nodes:
        for side, phase in (("p", ""), ("m", " 180")):
            name = f"{node}{side}"
            sources.append(f"v{name:<6}{name:<3} 0 dc {levels[name]:.6f} ac {{0.5*drive_{node}}}{phase}")
    return f"""* model block: array two-port at the filter nodes
{header(settings, circuit=circuit)}
.param code = {PAIR_CODE}
{drives}
{bias_block()}
xarr   inp inm {circuit.node_ports()} rep_inp rep_inm rep_outp rep_outm vddf vddf 0 {circuit.array}

* ports held at vcm, one driven differentially with 1 V
vinp   inp drv dc 0 ac {{0.5*drive_in}}
vinm   inm drv dc 0 ac {{0.5*drive_in}} 180
{chr(10).join(sources)}

{PARKED_REPLICA}
.control
set num_threads=1
{''.join(runs)}
.endc
.end
"""


def capacitor_sides(circuit):
    """Every MIM square that the model counts, by the model's name for it."""
    sides = {"unit": netlists.CAP_SIDE_UM, "trim": cal_netlists.CS_TRIM_SIDE_UM}
    if circuit.order == 3:
        sides.update({"c1_trim": netlists.FILT3_C1_TRIM_SIDE_UM, "c2_trim": netlists.FILT3_C2_TRIM_SIDE_UM,
                      "c3_trim": netlists.C3_TRIM_SIDE_UM, "bank_trim": netlists.BANK_TRIM_SIDE_UM})
    return sides


def capacitor_deck(settings, circuit=CHANNEL):
    """The MIM squares of the filter nodes, their banks and Cs."""
    sides = capacitor_sides(circuit)
    lines = []
    for name, side in sides.items():
        lines.append(f"v{name} {name} 0 dc 0 ac 1")
        lines.append(f"x{name} {name} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")
    prints = "\n".join(f"let c_{name} = imag(-i(v{name})) / (2*pi*{PAIR_HZ:g})\necho c_{name}_f = $&c_{name}"
                       for name in sides)
    return f"""* model block: MIM squares
{Path(settings['header']).read_text()}
{chr(10).join(lines)}
.control
set num_threads=1
ac lin 1 {PAIR_HZ:g} {PAIR_HZ:g}
{prints}
.endc
.end
"""


def front_end_deck(settings, circuit=CHANNEL):
    """Test voltages of the strings, with the front end enabled and its clock stopped."""
    return f"""* model block: test voltages
{header(settings, circuit=circuit)}
.include "{ROOT / 'cells/cal_int.spice'}"
.param code = {PAIR_CODE}
{bias_block()}
* The array runs without the filter's rail switch, so its cells load vddf here.
xarr   drv drv {circuit.node_ports()} rep_inp rep_inm rep_outp rep_outm vddf vddf 0 {circuit.array}
xsc    cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc

* controls held, Cs parked between phases
vcal   cal_en 0 {{vdd}}
vchop  chop   0 0
vphi1  phi1   0 0
vphi1b phi1b  0 {{vdd}}
vphi2  phi2   0 0
vphi2b phi2b  0 {{vdd}}

* integrator virtual grounds and replica outputs at vcm
vsump  sum_p    drv 0
vsumm  sum_m    drv 0
vrop   rep_outp drv 0
vrom   rep_outm drv 0

* Cs plate holds, open for the operating point
vholdp holdp 0 dc 0 ac 0
vholdm holdm 0 dc 0 ac 0
rholdp holdp xsc.csx 1t
rholdm holdm xsc.csy 1t

.control
set num_threads=1
op
let dv_replica = v(xsc.top) - v(xsc.low)
let dv_cs = v(xsc.low) - v(xsc.bot)
let vcm_level = v(vcm)
echo dv_replica_v = $&dv_replica
echo dv_cs_v = $&dv_cs
echo vcm_v = $&vcm_level

* whole Cs with its plate load, plates held at vcm
alter @vholdp[dc] = $&vcm_level
alter @vholdm[dc] = $&vcm_level
alter @rholdp[resistance] = 1m
alter @rholdm[resistance] = 1m
alter @vholdp[acmag] = 0.5
alter @vholdm[acmag] = 0.5
alter @vholdm[acphase] = 180
ac lin 1 {PAIR_HZ:g} {PAIR_HZ:g}
let cs_whole = imag(i(vholdm) - i(vholdp)) / (4*pi*{PAIR_HZ:g})
echo cs_whole_f = $&cs_whole
.endc
.end
"""


def transfer_deck(settings, codes, circuit=CHANNEL):
    """One chopped decision of the transistor front end at each code, on the
    controller's schedule: reset, 2 + 2 chopped cycles, strobe."""
    runs = []
    for code in codes:
        runs.append(f"""alterparam code = {code}
reset
tran 5n 9.6u
let code_column = 0 * time + {code}
wrdata transfer_code{code}.txt v(intp) v(intm) v(comp) v(strobe) code_column
""")
    return f"""* model block: front end at held codes
{header(settings, circuit=circuit)}
.include "{ROOT / 'cells/cal_int.spice'}"
.include "{ROOT / circuit.core}"
.param code = {PAIR_CODE}
.param start = 4u
{bias_block()}{circuit.range_drive()}
* The filter inputs sit at vcm, as the driving stage holds them.
xfilter drv drv outp outm rep_inp rep_inm rep_outp rep_outm {circuit.filter_ports()}cal_en vddf 0 {circuit.filter}
xclock  phi_clk phi1 phi1b phi2 phi2b vdd 0 clkgen
xsc     cal_en chop phi1 phi1b phi2 phi2b rep_inp rep_inm sum_p sum_m vddf vdd 0 cal_sc
xint    sum_p sum_m sum_p sum_m intp intm int_rst chop cal_en vddf vdd 0 cal_int
xcomp   intp intm strobe comp vdd 0 strongarm
* replica outputs into the integrator, crossed as in aaf_core
rjoinp  rep_outm sum_p 0.1
rjoinm  rep_outp sum_m 0.1
coutp   outp 0 {OUTPUT_LOAD}
coutm   outm 0 {OUTPUT_LOAD}

* schedule of one decision after four reset cycles
vclk   clk_s 0 pulse(0 {{vdd}} 0 2n 2n 498n 1u)
vrst   rst_s 0 pwl(0 {{vdd}} {{start+1u}} {{vdd}} {{start+1u+2n}} 0)
vchop  chp_s 0 pwl(0 0 {{start+3u}} 0 {{start+3u+2n}} {{vdd}})
vstb   stb_s 0 pwl(0 {{vdd}} {{start+5u}} {{vdd}} {{start+5u+2n}} 0)
ven    en_s  0 {{vdd}}
rclk   clk_s phi_clk {SOURCE_OHMS:g}
rrst   rst_s int_rst {SOURCE_OHMS:g}
rchop  chp_s chop    {SOURCE_OHMS:g}
rstb   stb_s strobe  {SOURCE_OHMS:g}
ren    en_s  cal_en  {SOURCE_OHMS:g}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt = 7
save intp intm comp strobe
{''.join(runs)}
.endc
.end
"""


def filter_deck(settings, codes, circuit=CHANNEL):
    """The transistor filter's response at held codes."""
    runs = []
    for code in codes:
        runs.append(f"""alterparam code = {code}
reset
ac dec 40 100 2meg
let response = v(outp) - v(outm)
wrdata {circuit.filter}_code{code}.txt response
""")
    return f"""* model comparison: transistor {circuit.filter} at held codes
{header(settings, circuit=circuit)}
.param code = {PAIR_CODE}
{bias_block()}{circuit.range_drive()}
{circuit.instance:<6} inp inm outp outm rep_inp rep_inm rep_outp rep_outm {circuit.filter_ports()}0 vddf 0 {circuit.filter}
coutp  outp 0 {OUTPUT_LOAD}
coutm  outm 0 {OUTPUT_LOAD}

* input about vcm through the source resistance
vinp   inp_s drv dc 0 ac 0.5
vinm   inm_s drv dc 0 ac 0.5 180
rinp   inp_s inp {SOURCE_OHMS:g}
rinm   inm_s inm {SOURCE_OHMS:g}

{PARKED_REPLICA}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{''.join(runs)}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def spice_farads(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    match = re.fullmatch(r"([0-9.]+)([fpn])", text)
    if not match:
        raise BenchError(f"load {text}: not a capacitance")
    return float(match[1]) * scale[match[2]]


def two_port(values, gm, circuit=CHANNEL):
    """The filter cells and node loads, relative to the replica's gm, from the
    pair run's currents into each node with one port driven at a time."""
    omega = 2 * math.pi * PAIR_HZ
    first = "a" if circuit.order == 3 else "in"
    ratios = {
        "gm1_ratio": values[f"{first}_ix_re"] / gm,
        "gm2_ratio": values["y_ix_re"] / gm,
        "gm3_ratio": values["x_iy_re"] / gm,
        "g1_ratio": -values["x_ix_re"] / gm,
        "g4_ratio": -values["y_iy_re"] / gm,
        "c_node1": -values["x_ix_im"] / omega,
        "c_node2": -values["y_iy_im"] / omega,
    }
    if circuit.order == 3:
        ratios.update({
            "gm5_ratio": values["in_ia_re"] / gm,
            "g3_ratio": -values["a_ia_re"] / gm,
            "c_node3": -values["a_ia_im"] / omega,
        })
    if not ratios["g4_ratio"] > 0 or not ratios["gm1_ratio"] * ratios["gm3_ratio"] > 0 \
            or not ratios["gm2_ratio"] * ratios["gm3_ratio"] < 0 or ratios.get("g3_ratio", 1) <= 0:
        raise BenchError("pair: the array's two-port has a wrong sign, so a cell or node is miswired: "
                         + ", ".join(f"{name} {value:.4g}" for name, value in ratios.items()))
    return ratios


def design_counts(circuit=CHANNEL):
    """The squares of the filter nodes and Cs as the netlist scripts count them."""
    counts = {"main_units": netlists.MAIN_UNITS, "cs_units": cal_netlists.CS_UNITS}
    if circuit.order == 2:
        counts.update({"c1_units": netlists.C1_UNITS, "c2_units": netlists.C2_UNITS})
    else:
        counts.update({"c1_units": netlists.FILT3_C1_UNITS, "c2_units": netlists.FILT3_C2_UNITS,
                       "c3_units": netlists.C3_UNITS, "bank_units": netlists.BANK_UNITS})
    return counts


def cs_beyond_units(values, units):
    """Cs besides its whole units, the trim square and the plate load together,
    so that the model's Cs is the whole Cs."""
    missing = [name for name in ("cs_whole_f", "c_unit_f") if name not in values]
    if missing:
        raise BenchError(f"front end: {', '.join(missing)} not printed")
    rest = values["cs_whole_f"] - units * values["c_unit_f"]
    if not 0 < rest < 3 * values["c_unit_f"]:
        raise BenchError(f"front end: Cs beyond its {units} units is {rest:.4g} F, "
                         f"outside 0 to three units")
    return rest


def block_parameters(settings, circuit=CHANNEL):
    """Runs the blocks at the corner and returns the model's parameters."""
    corner_points = [(code, settings["vdd"]) for code in FIT_CODES]
    corner_points += [(PAIR_CODE, vdd) for vdd in VDDS if vdd != settings["vdd"]]
    table = []
    for temp in [settings["temp"]] + [temp for temp in TEMPS if temp != settings["temp"]]:
        points = corner_points if temp == settings["temp"] else [(PAIR_CODE, settings["vdd"])]
        label = f"block_replica_{temp:+g}c".replace("+", "p").replace("-", "m")
        values = parse_values(run(replica_deck(settings, temp, points, circuit), label, settings), label)
        if int(values["points"]) != len(points):
            raise BenchError(f"{label}: {int(values['points'])} points printed, {len(points)} asked")
        for index in range(len(points)):
            row = {key: values[f"point{index}_{key}"] for key in ("code", "vdd", "idac_a", "gm_s")}
            row["temp"] = temp
            if temp == settings["temp"] and row["code"] == PAIR_CODE and row["vdd"] == settings["vdd"]:
                levels = {node: values[f"point{index}_{node}_v"] for node in circuit.node_ports().split()}
            table.append(row)

    values = {}
    for name, deck in (("pair", pair_deck), ("capacitors", capacitor_deck), ("front_end", front_end_deck)):
        text = deck(settings, levels, circuit) if name == "pair" else deck(settings, circuit)
        values.update(parse_values(run(text, f"block_{name}", settings), name))

    corner = [row for row in table if row["temp"] == settings["temp"] and row["vdd"] == settings["vdd"]]
    reference = next(row for row in corner if row["code"] == PAIR_CODE)

    # unit current from the DAC
    iptat = iptat_amps(settings["temp"])
    ideal = np.array([iptat * (32 + row["code"]) / 64 for row in corner])
    measured = np.array([abs(row["idac_a"]) for row in corner])
    dac_gain = float(np.sum(measured * ideal) / np.sum(ideal * ideal))

    # slope factor and specific current over codes
    units = netlists.MAIN_UNITS
    currents = dac_gain * ideal
    gms = np.array([row["gm_s"] for row in corner])
    slope, specific, residue = fit_slope_and_specific_current(currents, gms, units, settings["temp"])

    # temperature and supply, at the pair code
    others = [row for row in table if row["code"] == PAIR_CODE and row["temp"] != settings["temp"]]
    tc_slope = fit_temperature_coefficient(
        [(row["temp"], dac_gain * iptat_amps(row["temp"]) * (32 + PAIR_CODE) / 64, row["gm_s"]) for row in others],
        units, slope, specific, settings["temp"])
    supplies = [row for row in table if row["code"] == PAIR_CODE and row["vdd"] != settings["vdd"]]
    supply_coeff = float(np.mean([(row["gm_s"] / reference["gm_s"] - 1) / (row["vdd"] - settings["vdd"])
                                  for row in supplies]))

    # two-port of the array, differential, relative to the replica
    ratios = two_port(values, reference["gm_s"], circuit)
    counts = design_counts(circuit)

    parameters = {
        "main_units": units,
        "c1_units": counts["c1_units"],
        "c2_units": counts["c2_units"],
        "cs_units": counts["cs_units"],
        "k_topology": 2,
        "c_unit": values["c_unit_f"],
        "c_trim": cs_beyond_units(values, counts["cs_units"]),
        "c_load": spice_farads(OUTPUT_LOAD),
        "dac_gain": dac_gain,
        "slope_n": slope,
        "ispec": specific,
        "fit_temp_c": settings["temp"],
        "tc_slope": tc_slope,
        "fit_vdd": settings["vdd"],
        "supply_coeff": supply_coeff,
    }
    for name in ("gm1_ratio", "gm2_ratio", "gm3_ratio", "g1_ratio", "g4_ratio", "c_node1", "c_node2"):
        parameters[name] = ratios[name]
    parameters.update({
        "dv_replica": values["dv_replica_v"],
        "dv_cs": values["dv_cs_v"],
        "vcm_level": values["vcm_v"],
    })
    if circuit.order == 3:
        parameters.update({
            "c3_units": counts["c3_units"],
            "c1_trim": values["c_c1_trim_f"],
            "c2_trim": values["c_c2_trim_f"],
            "c3_trim": values["c_c3_trim_f"],
            "bank_units": counts["bank_units"],
            "c_bank_trim": values["c_bank_trim_f"],
            "gm5_ratio": ratios["gm5_ratio"],
            "g3_ratio": ratios["g3_ratio"],
            "c_node3": ratios["c_node3"],
        })
    parameters["packet_transfer"], parameters["c_integrator"] = front_end_transfer(settings, parameters, circuit)
    return parameters, residue


def replica_gm(parameters, code, temp):
    """The model's replica gm at the fit's temperature and supply."""
    current = parameters["dac_gain"] * iptat_amps(temp) * (32 + code) / 64
    return float(fitted_gm(current, parameters["main_units"], parameters["slope_n"], parameters["ispec"], temp))


def front_end_transfer(settings, parameters, circuit=CHANNEL):
    """Share of the Cs packets that the transistor front end integrates, and its
    integrating capacitance, from one decision at three codes.

    The ideal balance k Cs dVcs = gm dVrep T is moved by the packet share, and
    the slope of the integrated difference over codes gives the capacitance."""
    temp, period = settings["temp"], 1 / CLOCK_HZ
    cs = parameters["cs_units"] * parameters["c_unit"] + parameters["c_trim"]
    target = parameters["k_topology"] * cs * parameters["dv_cs"] / (parameters["dv_replica"] * period)
    ideal = next((code for code in range(64) if replica_gm(parameters, code, temp) >= target), 63)
    codes = sorted({min(63, max(0, ideal + step)) for step in TRANSFER_STEPS})
    run(transfer_deck(settings, codes, circuit), "block_transfer", settings)
    points = [decision(settings["dir"] / f"transfer_code{code}.txt") for code in codes]
    for point in points:
        print(f"transfer_code{point['code']}_dv_mv = {point['dv_mv']:.3f}")
    for low, high in zip(points, points[1:]):
        if low["dv_mv"] > 0 >= high["dv_mv"]:
            break
    else:
        raise BenchError(f"front end: no balance between codes {codes[0]} and {codes[-1]}")
    fraction = low["dv_mv"] / (low["dv_mv"] - high["dv_mv"])
    balance = low["code"] + fraction * (high["code"] - low["code"])
    print(f"transfer_balance_code = {balance:.3f}")
    gm_balance = replica_gm(parameters, balance, temp)
    transfer = gm_balance * parameters["dv_replica"] * period / (parameters["k_topology"] * cs * parameters["dv_cs"])

    # four cycles integrate the gm step between the two codes
    gm_step = replica_gm(parameters, high["code"], temp) - replica_gm(parameters, low["code"], temp)
    volts_step = (low["dv_mv"] - high["dv_mv"]) * 1e-3
    c_effective = INTEGRATE_CYCLES * gm_step * parameters["dv_replica"] * period / volts_step
    return transfer, c_effective


def corner_parameters(settings, circuit=CHANNEL):
    """Block runs, and the parameters written into the run folder."""
    parameters, residue = block_parameters(settings, circuit)
    path = settings["dir"] / "model_params.txt"
    write_parameters(parameters, path, [f"model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}"])
    print(f"fit_residue_pct = {residue * 100:.3f}")
    return parameters, path


def write_parameters(parameters, path, note):
    lines = [f"# {line}" for line in note] + [f"{name:<14} {value:.6e}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Model runs in Icarus
# ---------------------------------------------------------------------------
def icarus(settings, sources, top, plusargs, name, circuit=CHANNEL):
    if circuit.order == 3:
        plusargs = dict(plusargs, range30=circuit.range30)
        parameters = {"FILTER_ORDER": 3}
    else:
        parameters = None
    return simulate(name, [ROOT / source for source in sources], settings["dir"],
                    [f"+{key}={value}" for key, value in plusargs.items()], top, parameters)


def model_calibration(settings, params_path, circuit=CHANNEL):
    text = icarus(settings, MODEL_SOURCES, "tb_model_cal",
                  {"model_params": params_path, "vdd": settings["vdd"], "temp": settings["temp"],
                   "iptat": f"{iptat_amps(settings['temp']):.6e}"}, "model_calibration", circuit)
    return parse_values(text, "model_calibration")


def model_cutoff_at(settings, params_path, code, circuit=CHANNEL):
    text = icarus(settings, POINT_SOURCES, "tb_model_point",
                  {"model_params": params_path, "vdd": settings["vdd"], "temp": settings["temp"],
                   "iptat": f"{iptat_amps(settings['temp']):.6e}", "code": code}, f"model_code{code}", circuit)
    return parse_values(text, "model_point")["fc_khz"] * 1e3


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def compare(settings, circuit):
    """Calibrates the model, and compares its cutoff with the transistor filter's
    at the code reached and at the codes of COMPARE_CODES."""
    parameters, params_path = corner_parameters(settings, circuit)
    names = ["slope_n", "ispec", "dac_gain", "tc_slope", "supply_coeff", "gm2_ratio", "g1_ratio", "g4_ratio",
             "packet_transfer", "c_integrator"]
    if circuit.order == 3:
        names += ["gm5_ratio", "g3_ratio"]
    for name in names:
        print(f"param_{name} = {parameters[name]:.5g}")

    result = model_calibration(settings, params_path, circuit)
    code = int(result["code"])
    print(f"model_code = {code}")
    print(f"model_balance_code = {result['balance_code']:.3f}")
    print(f"model_t_done_us = {result['t_done_us']:.3f}")
    print(f"model_fc_khz = {result['fc_khz']:.4f}")
    print(f"model_gain_db = {result['gain_db']:.4f}")

    codes = [code] + [other for other in COMPARE_CODES if other != code]
    run(filter_deck(settings, codes, circuit), circuit.filter, settings)
    errors = {}
    for other in codes:
        table = read_table(settings["dir"] / f"{circuit.filter}_code{other}.txt")
        freq = column(table, "frequency").real
        gain = figures.magnitude_db(column(table, "response"))
        fc = figures.cutoff(freq, gain, 1e3)
        print(f"transistor_fc_code{other}_khz = {fc / 1e3:.4f}")
        print(f"transistor_gain_code{other}_db = {figures.gain_at(freq, gain, 1e3):.4f}")
        if other == code:
            errors["reached"] = (result["fc_khz"] * 1e3 / fc - 1) * 100
        else:
            model_fc = model_cutoff_at(settings, params_path, other, circuit)
            errors[f"code{other}"] = (model_fc / fc - 1) * 100
            print(f"model_fc_code{other}_khz = {model_fc / 1e3:.4f}")
            print(f"fc_error_code{other}_pct = {abs(errors[f'code{other}']):.3f}")
    print(f"fc_error_signed_pct = {errors['reached']:.3f}")
    print(f"fc_error_pct = {abs(errors['reached']):.3f}")


def model(settings):
    compare(settings, CHANNEL)


def model3(settings):
    circuit = variant(range_setting(os.environ))
    print(f"range30 = {circuit.range30}")
    compare(settings, circuit)


def params(settings, path):
    parameters, residue = block_parameters(settings)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    write_parameters(parameters, path, [
        f"Generated by benches/model.py params from the block runs at corner {corner}; do not edit.",
        f"Largest error of the gm fit over codes {', '.join(map(str, FIT_CODES))}: {residue * 100:.2f}%."])
    print(f"fit_residue_pct = {residue * 100:.3f}")


def records(settings):
    _, params_path = corner_parameters(settings)
    text = icarus(settings, RECORD_SOURCES, "tb_model_records", {"model_params": params_path}, "model_records")
    lines = [line for line in text.splitlines() if line.startswith(("drift ", "spread "))]
    if "records = 1" not in text or not lines:
        raise BenchError("model_records: the record run did not finish")
    (settings["dir"] / "records.txt").write_text("\n".join(lines) + "\n")
    drift = [line.split() for line in lines if line.startswith("drift ")]
    room = {row[1]: float(row[4]) for row in drift if row[2] == "27"}
    changes = [(float(row[4]) / room[row[1]] - 1) * 100 for row in drift]
    print(f"drift_low_pct = {min(changes):.3f}")
    print(f"drift_high_pct = {max(changes):.3f}")


def main(argv):
    benches = {"model": (model, 0), "model3": (model3, 0), "params": (params, 1), "records": (records, 0)}
    if not argv or argv[0] not in benches or len(argv) != 1 + benches[argv[0]][1]:
        sys.exit("usage: model.py model | model3 | params FILE | records")
    bench, _ = benches[argv[0]]
    try:
        settings = environment()
        bench(settings, *[Path(arg).resolve() for arg in argv[1:]])
    except (BenchError, MeasureError, KeyError, StopIteration) as error:
        sys.exit(f"{argv[0]}: {error!r}")


if __name__ == "__main__":
    main(sys.argv[1:])
