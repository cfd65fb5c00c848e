#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# channel.py   calibration run and held-code measurements
# ---------------------------------------------------------------------------
"""Runs the whole channel in ngspice at one corner and prints its figures.

Usage, from the project root:
    python3 benches/channel.py channel [--order 3]   the channel bench
    python3 benches/channel.py drift [--order 3]     calibration at 27 C, cutoff at the corner
    python3 benches/channel.py cutoff [--order 3]    calibration and the calibrated cutoff alone
    python3 benches/channel.py recal                 calibration, then a re-calibration request
    python3 benches/channel.py disturb               one disturbance case, SIGNOFF_CASE

Order 2 is the channel, aaf_core; order 3 is the third-order variant, aaf3_core,
at the range SIGNOFF_RANGE30 (0 or 1). The variant calibrates with range30 low,
and its held-code runs take the row's range, as a range change after done does.
So the calibration is the same at both ranges, and the run of either range
that reaches it first leaves it for the other (SHARED_RUNS). With
--range-from-ramp the range is held from the ramp on and nothing is shared.

disturb takes its case from SIGNOFF_CASE, the parameter case of signoff sim
(--at case=NAME): ripple_100k, ripple_997k, tone_10k, tone_95k, step_up,
step_down or brownout. The clean calibration of the ripple and tone cases is
shared between the cases of one corner in the same way.

The sign-off tool sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and
SIGNOFF_TEMP. Run by hand, give them in the environment as well.
"""
import dataclasses
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import figures  # noqa: E402
from measure.ngspice import MeasureError, column, read_table  # noqa: E402

# ---------------------------------------------------------------------------
# Bench settings
# ---------------------------------------------------------------------------
RAMP_US = 10            # supply ramp from zero
PG_VOLTS = 1.55         # power-good threshold
SUPPLY_OHMS = 10        # supply source resistance
SOURCE_OHMS = 1e3       # signal and clock source resistance
EDGE_NS = 2             # clock and logic edges
CLOCK_HZ = 1e6
CAL_SPAN_US = 100       # from power-good to the end of the calibration run
REQUEST_US = 105.25     # cal_req rises, midway between clock edges
RECAL_SPAN_US = 100     # from the request to the end of the run
OUTPUT_LOAD = "0.2p"
VCM_LOAD = "0.5p"
RESET_CODE = 32
HD3_VPP = 0.05
HD3_PERIODS = 2         # analysed, and the supply current averaged over them
SETTLE_PERIODS = 1      # before them
CM_OFFSETS = (0.0, -3e-3, 3e-3)   # input common mode about vcm
NOISE_FROM_HZ = 1.0     # to the cutoff
SUPPLY_ENDS_V = (1.62, 1.98)   # held-code cutoff after a supply step
BUTTERWORTH_A2FC_DB = {2: -12.30, 3: -18.13}   # gain at twice the cutoff
# sar_ctrl through the search, from the ctrl_flow bench's typical power
CONTROLLER_CAL_UA = 1.83
LOGIC = ["cal_en", "phi_clk", "int_rst", "chop", "strobe"]
HELD = {"cal_en": 0, "phi_clk": 0, "int_rst": 1, "chop": 0, "strobe": 1}

HIERARCHY = ["cells/biquad.spice", "cells/bias_reg.spice", "cells/cal_int.spice", "cells/aaf_core.spice"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------------
class Channel:
    """The channel (order 2) or the third-order variant at one range."""

    def __init__(self, order=2, range30=0, range_from_ramp=False):
        if order not in (2, 3):
            raise BenchError(f"filter order {order}: 2 or 3")
        if range30 not in (0, 1) or (order == 2 and range30):
            raise BenchError(f"range30 {range30}: 0 or 1, and 0 for the channel")
        self.order, self.range30 = order, range30
        self.range_from_ramp = range_from_ramp
        self.cutoff_hz = 30e3 if range30 else 100e3
        self.tone_hz = self.cutoff_hz / 10
        self.noise_band = (NOISE_FROM_HZ, self.cutoff_hz)
        if order == 2:
            self.core, self.hierarchy = "aaf_core", HIERARCHY
        else:
            self.core = "aaf3_core"
            self.hierarchy = ["cells/filt3.spice", "cells/bias_reg.spice", "cells/cal_int.spice",
                              "cells/aaf3_core.spice"]

    def pins(self):
        return " range30" if self.order == 3 else ""

    def range_drive(self, supply):
        """range30 through a kit buffer on the channel's supply."""
        if self.order == 2:
            return ""
        return f"""
* range select, held from the supply ramp on
erange range_in 0 {supply} 0 {self.range30}
xrange range_in 0 0 {supply} {supply} range30 sky130_fd_sc_hd__buf_2
"""


def channel_from(arguments):
    """The channel named by --order, with the range from SIGNOFF_RANGE30 for the variant.

    --range-from-ramp holds the variant's range from the supply ramp on, through
    the calibration, in place of range30 low until done."""
    if not arguments:
        return Channel()
    ramp = arguments[2:] == ["--range-from-ramp"]
    if (len(arguments) != 2 and not ramp) or arguments[0] != "--order" or arguments[1] not in ("2", "3"):
        raise BenchError(f"options {' '.join(arguments)}: only --order 2, or --order 3 [--range-from-ramp]")
    order = int(arguments[1])
    if order == 2:
        if ramp:
            raise BenchError("--range-from-ramp: the channel has no range")
        return Channel()
    text = os.environ.get("SIGNOFF_RANGE30")
    if text is None:
        raise BenchError("the variant needs SIGNOFF_RANGE30, 0 or 1")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_RANGE30 {text!r}: 0 or 1") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"SIGNOFF_RANGE30 {text!r}: 0 or 1")
    return Channel(3, int(value), ramp)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    settings = {name[8:].lower(): os.environ[name] for name in names}
    for name in ("header", "netlist"):
        if not Path(settings[name]).is_file():
            raise BenchError(f"SIGNOFF_{name.upper()}: no such file {settings[name]}")
    settings["vdd"] = float(settings["vdd"])
    settings["temp"] = float(settings["temp"])
    settings["dir"] = Path(settings["dir"])
    settings["dir"].mkdir(parents=True, exist_ok=True)
    return settings


# ---------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------
def header(settings, temp=None, hierarchy=HIERARCHY):
    text = Path(settings["header"]).read_text()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise BenchError("the corner header holds no single .temp line")
    includes = [f'.include "{settings["netlist"]}"']
    includes += [f'.include "{ROOT / name}"' for name in hierarchy]
    return text + "\n".join(includes) + "\n"


def iptat_amps(temp):
    return 40e-9 * (temp + 273.15) / 300.15


def core(temp, vdd_node="vdd", signal="dc 0 ac 1", offset=0.0, channel=None):
    """The channel with its loads, reference current and input drive from vcm."""
    channel = channel or Channel()
    return f"""
* channel
xdut {vdd_node} 0 inp inm outp outm vcm iptat code5 code4 code3 code2 code1 code0 cal_en phi_clk int_rst chop strobe comp{channel.pins()} {channel.core}
{channel.range_drive(vdd_node)}

* loads
cl_outp outp 0 {OUTPUT_LOAD}
cl_outm outm 0 {OUTPUT_LOAD}
cl_vcm  vcm  0 {VCM_LOAD}
ccomp   comp 0 5f

* reference current, drawn out of the pin
* The source fades below 0.1 V so that it never pulls the unpowered pin below ground.
biptat iptat 0 i = {iptat_amps(temp):.6e} * (1 - exp(-max(v(iptat), 0) / 0.025))

* input about vcm through the source resistance
vsig sig 0 {signal}
einp inp_drive 0 poly(2) vcm 0 sig 0 {offset:g} 1 0.5
einm inm_drive 0 poly(2) vcm 0 sig 0 {offset:g} 1 -0.5
rinp inp_drive inp {SOURCE_OHMS:g}
rinm inm_drive inm {SOURCE_OHMS:g}
"""


def supply_ramp(vdd):
    return f"""
* supply ramp through the source resistance
vsupply supply 0 pwl(0 0 {RAMP_US}u {vdd:g})
rsupply supply vdd {SUPPLY_OHMS:g}
vmeter vdd vdd_core 0
"""


def held_logic(vdd, code, supply="vdd"):
    lines = ["* code and controls held by the bench"]
    for bit in range(6):
        level = vdd if code >> bit & 1 else 0
        lines.append(f"vcode{bit} code{bit}_drive 0 {level:g}")
        lines.append(f"rcode{bit} code{bit}_drive code{bit} {SOURCE_OHMS:g}")
    for name, high in HELD.items():
        lines.append(f"v{name} {name}_drive 0 {vdd if high else 0:g}")
        lines.append(f"r{name} {name}_drive {name} {SOURCE_OHMS:g}")
    return "\n".join(lines) + "\n"


def run(deck_text, name, settings):
    folder = settings["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, env=dict(os.environ, ROOT=str(ROOT)))
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted"
                     r"|Cannot open shared library|d_cosim failed to load|Cannot read environmental variable", line)]
    if done.returncode != 0 or bad:
        reason = bad[0] if bad else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed: {reason.strip()[:160]}; see {log}")
    if "Transient op finished" in done.stdout:
        raise BenchError(f"{name}: the operating point converged only by the transient fallback; see {log}")
    return done.stdout


# ---------------------------------------------------------------------------
# Runs shared between the ranges
# ---------------------------------------------------------------------------
# Beside the bench's run folders, one folder a deck, named by a digest of
# the deck and of every file that it reads from the run folder and the
# project, and so of the corner, sample, temperature and netlists.
SHARED_RUNS = "shared_runs"


def deck_digest(deck_text, folder, extra_files):
    """Digest of a deck with its run folder's path taken out, and of the files it reads."""
    digest = hashlib.sha256(deck_text.replace(str(folder), "<run>").encode())
    included = re.findall(r'(?m)^\.include\s+"([^"]+)"', deck_text)
    for name in sorted(set(included)) + [str(path) for path in extra_files]:
        path = Path(name)
        if not path.is_file():
            raise BenchError(f"shared run: {path} is not a file")
        if path.is_relative_to(folder) or path.is_relative_to(ROOT):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def run_shared(deck_text, name, settings, extra_files=()):
    """Runs a deck, or takes its outputs from the run of another range with the same deck.

    The first run to take the folder's lock simulates and leaves its outputs;
    a run that waits on the lock then copies them. A run that died leaves no
    outputs, so the next one simulates. Returns whether the outputs were taken.
    """
    folder = settings["dir"]
    shared = folder.parent / SHARED_RUNS / deck_digest(deck_text, folder, extra_files)
    shared.mkdir(parents=True, exist_ok=True)
    outputs = [f"{name}.txt", f"{name}.log"]
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (shared / "complete").is_file():
            for output in outputs:
                shutil.copyfile(shared / output, folder / output)
            (folder / f"{name}.sp").write_text(deck_text)
            return True
        run(deck_text, name, settings)
        for output in outputs:
            shutil.copyfile(folder / output, shared / output)
        (shared / "complete").write_text(f"{folder}\n")
    return False


# ---------------------------------------------------------------------------
# Calibration from the supply ramp
# ---------------------------------------------------------------------------
def request_source(vdd, request_us):
    """cal_req through the source resistance, low or high for one clock cycle."""
    if request_us is None:
        drive = "0"
    else:
        rise, fall = request_us, request_us + 1e6 / CLOCK_HZ
        edge = EDGE_NS * 1e-3
        drive = f"pwl(0 0 {rise:g}u 0 {rise + edge:g}u {vdd:g} {fall:g}u {vdd:g} {fall + edge:g}u 0)"
    return f"""vreq cal_req_drive 0 {drive}
rreq cal_req_drive cal_req {SOURCE_OHMS:g}
"""


def calibrate(settings, temp, request_us=None, channel=None, supply=None, signal="dc 0 ac 1",
              name="calibration", share=False):
    """The calibration from the supply ramp, or a disturbed one.

    supply, when given, is a Supply that replaces the plain ramp: its deck text,
    its stop, and the time before which a done does not end the run. share
    takes the outputs of the same deck from another case's run (SHARED_RUNS)."""
    channel = channel or Channel()
    if not channel.range_from_ramp:
        channel = Channel(channel.order)
    vdd = settings["vdd"]
    stop_us = RAMP_US + CAL_SPAN_US if request_us is None else request_us + RECAL_SPAN_US
    masked_us = None if request_us is None else request_us + 2
    if supply is not None:
        stop_us, masked_us = supply.stop_us, supply.masked_us
    outputs = " ".join(f"v(code{bit})" for bit in range(6))
    # ngspice lowercases the library path of a .param, so the run gets a copy
    # of the controller with the project's path written out.
    controller = settings["dir"] / "controller.spice"
    controller.write_text((ROOT / "benches/cosim/controller.spice").read_text().replace("$ROOT", str(ROOT)))

    # The run stops about 0.7 us after the done that ends it, when the code
    # has settled. After a request that is the second done, so the first one
    # is masked until the request has been taken.
    if masked_us is None:
        ending = "bend done_end 0 v = v(done)"
    else:
        ending = f"bend done_end 0 v = v(done) * (time > {masked_us * 1e-6:g} ? 1 : 0)"
    deck = f"""* channel calibration from the supply ramp
{header(settings, temp, channel.hierarchy)}
.include "{controller}"
{supply_ramp(vdd) if supply is None else supply.text}
{core(temp, 'vdd_core', signal, channel=channel)}
* power-good at {PG_VOLTS} V, a bench detector with a real edge
bpg pg_ideal 0 v = {{ {vdd:g} * 0.5 * (1 + tanh((v(vdd) - {PG_VOLTS}) / 0.002)) }}
rpg pg_ideal pg {SOURCE_OHMS:g}
cpg pg 0 1p

* 1 MHz reference clock
vclk clk_drive 0 pulse(0 {vdd:g} 0.5u {EDGE_NS}n {EDGE_NS}n {0.5e6 / CLOCK_HZ - EDGE_NS * 1e-3:g}u {1e6 / CLOCK_HZ:g}u)
rclk clk_drive clk {SOURCE_OHMS:g}

* re-calibration request
{request_source(vdd, request_us)}
* end of the run
{ending}
rdone done_end done_late 100k
cdone done_late 0 10p

* controller
xctrl clk pg comp cal_req code5 code4 code3 code2 code1 code0 done cal_en phi_clk int_rst chop strobe vdd 0 controller

* KLU takes about a fifth off this transient. It is slower than the default
* solver for AC and has no noise analysis, so only the transients take it.
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pg) v(done) v(done_late) v(cal_req) v(cal_en) {outputs} v(xdut.vddf) v(vcm) i(vmeter)
stop when v(done_late) gt {vdd / 2:g}
tran 100n {stop_us:g}u
wrdata {name}.txt v(vdd) v(pg) v(done) v(cal_req) v(cal_en) {outputs} v(xdut.vddf) v(vcm) i(vmeter)
.endc
.end
"""
    if channel.order == 3 and not channel.range_from_ramp:
        # The row's range30 is left out, parameter and title, since the
        # calibration holds it low.
        deck = re.sub(r"(?mi)^\.param\s+range30\s*=.*\n", "", deck)
        deck = re.sub(r"(?mi)^(\*.*?)\s+range30=\S+", r"\1", deck)
        shared = run_shared(deck, "calibration", settings, [controller, ROOT / "build/cosim/sar_ctrl_cosim.so"])
        print(f"calibration_shared = {int(shared)}")
    elif share:
        run_shared(deck, name, settings, [controller, ROOT / "build/cosim/sar_ctrl_cosim.so"])
    else:
        run(deck, name, settings)
    table = read_table(settings["dir"] / f"{name}.txt")
    time = column(table, "time")
    half = vdd / 2
    t_pg = figures.first_rise(time, column(table, "v(pg)"), half)
    done = column(table, "v(done)")
    try:
        t_done = figures.first_rise(time, done, half, after=t_pg)
    except MeasureError:
        t_done = None
    code = sum((1 << bit) for bit in range(6) if column(table, f"v(code{bit})")[-1] > half)
    rails = {"vddf": float(column(table, "v(xdut.vddf)")[-1]), "vcm": float(column(table, "v(vcm)")[-1])}
    return {"t_pg": t_pg, "t_done": t_done, "code": code, "rails": rails, "table": table}


def calibration_current(time, current, enable, done, threshold, after=None):
    """Mean supply current from cal_en rising to done rising."""
    if not np.all(np.isfinite(np.asarray(current, dtype=float))):
        raise MeasureError("calibration current: the supply current holds a value that is not a number")
    try:
        start = figures.first_rise(time, enable, threshold, after=after)
    except MeasureError:
        raise MeasureError("calibration current: cal_en never rises") from None
    try:
        stop = figures.first_rise(time, done, threshold, after=start)
    except MeasureError:
        raise MeasureError("calibration current: done never rises after cal_en") from None
    return figures.average(time, current, start, stop)


def code_at(time, bits, threshold, at):
    """The code held by six bit waveforms (bit 0 first) at the last sample before a time."""
    time = np.asarray(time, dtype=float)
    if len(bits) != 6 or any(np.shape(bit) != time.shape for bit in bits):
        raise MeasureError("code: six bit waveforms as long as the time axis are needed")
    index = int(np.searchsorted(time, at)) - 1
    if index < 0:
        raise MeasureError(f"code: {at:g} s lies before the run")
    return sum((1 << bit) for bit in range(6) if bits[bit][index] > threshold)


def first_fall(time, values, threshold, after=None):
    return figures.first_rise(time, -np.asarray(values, dtype=float), -threshold, after=after)


def recal_figures(time, pg, done, request, bits, threshold):
    """Codes and times of a power-up calibration followed by one request."""
    t_pg = figures.first_rise(time, pg, threshold)
    try:
        t_request = figures.first_rise(time, request, threshold, after=t_pg)
    except MeasureError:
        raise BenchError("cal_req never rises after power-good") from None
    try:
        t_done = figures.first_rise(time, done, threshold, after=t_pg)
    except MeasureError:
        t_done = None
    if t_done is None or t_done >= t_request:
        raise BenchError("done did not rise before the request, so there is no power-up code to compare")
    try:
        t_drop = first_fall(time, done, threshold, after=t_request)
    except MeasureError:
        raise BenchError("done did not fall after the request") from None
    try:
        t_again = figures.first_rise(time, done, threshold, after=t_drop)
    except MeasureError:
        raise BenchError("done did not rise again after the request") from None
    powerup = code_at(time, bits, threshold, t_request)
    recal = code_at(time, bits, threshold, time[-1] + 1.0)
    return {"code_powerup": powerup, "code_recal": recal, "recal_code_step": abs(recal - powerup),
            "t_done_us": (t_done - t_pg) * 1e6, "t_recal_done_us": (t_again - t_request) * 1e6}


# ---------------------------------------------------------------------------
# Held-code measurements
# ---------------------------------------------------------------------------
def held_deck(settings, temp, code, rails, analysis, title, offset=0.0, signal="dc 0 ac 1", channel=None,
              vdd=None):
    """A held-code deck at the corner's supply, or at vdd, with the code and controls on that supply."""
    channel = channel or Channel()
    vdd = settings["vdd"] if vdd is None else vdd
    return f"""* {title}
{header(settings, temp, channel.hierarchy)}
vsupply vdd 0 {vdd:g}
vmeter vdd vdd_core 0
{core(temp, 'vdd_core', signal, offset, channel)}
{held_logic(vdd, code)}
.nodeset v(xdut.vddf)={rails['vddf']:.4f} v(vcm)={rails['vcm']:.4f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""


def ac_response(settings, temp, code, rails, name, offset=0.0, channel=None, vdd=None):
    """Cutoff, gain at 1 kHz and gain at twice the cutoff against it."""
    analysis = f"""ac dec 40 100 2meg
let response = v(outp) - v(outm)
wrdata {name}.txt response"""
    title = f"frequency response at code {code}, input common mode vcm {offset * 1e3:+g} mV"
    if vdd is not None:
        title += f", supply {vdd:g} V"
    run(held_deck(settings, temp, code, rails, analysis, title, offset, channel=channel, vdd=vdd), name, settings)
    table = read_table(settings["dir"] / f"{name}.txt")
    return response_figures(column(table, "frequency").real, figures.magnitude_db(column(table, "response")))


def response_figures(freq, gain):
    """Cutoff, gain at 1 kHz, and gain at twice the cutoff against the gain at 1 kHz."""
    fc = figures.cutoff(freq, gain, 1e3)
    passband = figures.gain_at(freq, gain, 1e3)
    return fc, passband, figures.gain_at(freq, gain, 2 * fc) - passband


def supply_step_pct(reference_hz, cutoffs_hz):
    """The cutoff at the supply's ends farthest from the reference, in percent of it, signed."""
    values = [reference_hz, *cutoffs_hz]
    if not cutoffs_hz:
        raise MeasureError("supply step: no cutoff at the supply's ends")
    for value in values:
        if isinstance(value, (bool, str)) or value is None or not np.isfinite(value) or value <= 0:
            raise MeasureError(f"supply step: cutoff {value!r} is not a positive frequency")
    steps = [(value / reference_hz - 1) * 100 for value in cutoffs_hz]
    return max(steps, key=abs)


def input_noise(settings, temp, code, rails, name, offset=0.0, channel=None):
    channel = channel or Channel()
    band = channel.noise_band
    # A decade sweep ends on its last point below the stop, so it runs past
    # the band.
    analysis = f"""noise v(outp, outm) vsig dec 40 {band[0]:g} {band[1] * 10 ** (1.5 / 40):.6g}
setplot noise1
wrdata {name}.txt inoise_spectrum"""
    title = f"input noise at code {code}, input common mode vcm {offset * 1e3:+g} mV"
    run(held_deck(settings, temp, code, rails, analysis, title, offset, channel=channel), name, settings)
    table = read_table(settings["dir"] / f"{name}.txt")
    return figures.integrated_rms(column(table, "frequency"), column(table, "inoise_spectrum"), *band)


def distortion_and_current(settings, temp, code, rails, name, offset=0.0, channel=None):
    channel = channel or Channel()
    tone = channel.tone_hz
    period = 1 / tone
    stop = (SETTLE_PERIODS + HD3_PERIODS) * period
    analysis = f"""save v(outp) v(outm) i(vmeter)
tran 50n {stop:g} 0 {period / 400:g}
wrdata {name}.txt v(outp) v(outm) i(vmeter)"""
    title = f"{tone / 1e3:g} kHz tone and supply current at code {code}, input common mode vcm {offset * 1e3:+g} mV"
    signal = f"sin(0 {HD3_VPP / 2:g} {tone:g})"
    deck = held_deck(settings, temp, code, rails, analysis, title, offset, signal, channel)
    # The latch of the comparator holds the last decision after the search, so
    # the run starts with comp low rather than at its metastable point, which
    # would draw crowbar current in the logic cells.
    held = ".ic v(comp)=0\n.options reltol=1e-5 vntol=1e-8 klu\n.control"
    run(deck.replace(".control", held), name, settings)
    table = read_table(settings["dir"] / f"{name}.txt")
    time = column(table, "time")
    output = column(table, "v(outp)") - column(table, "v(outm)")
    hd3 = figures.harmonic_dbc(time, output, tone, periods=HD3_PERIODS)
    # ngspice may end the run a rounding short of its stop time.
    idd = figures.average(time, column(table, "i(vmeter)"), SETTLE_PERIODS * period, min(stop, time[-1]))
    return hd3, idd


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def cm_label(offset):
    """Name of an input common-mode case: cm0mv, cmm3mv, cmp3mv."""
    millivolts = round(offset * 1e3)
    sign = "m" if millivolts < 0 else "p" if millivolts > 0 else ""
    return f"cm{sign}{abs(millivolts)}mv"


def channel(settings, channel):
    temp = settings["temp"]
    result = calibrate(settings, temp, channel=channel)
    code, rails = result["code"], result["rails"]
    print(f"code = {code}")
    print(f"vddf_end_v = {rails['vddf']:.4f}")
    print(f"vcm_end_v = {rails['vcm']:.4f}")
    fc_uncal, _, _ = ac_response(settings, temp, RESET_CODE, rails, "ac_reset", channel=channel)
    print(f"fc_uncal_khz = {fc_uncal / 1e3:.3f}")
    if result["t_done"] is None:
        print("done_rose = 0")
        print("calibrated = 0")
        return
    print("done_rose = 1")
    print(f"t_done_us = {(result['t_done'] - result['t_pg']) * 1e6:.3f}")

    print_calibration_current(settings, result)

    # filter rows at the input common-mode limits and at vcm, worst of the three
    cutoffs, gains, slopes, noises, distortions, currents = {}, {}, {}, {}, {}, {}
    for offset in CM_OFFSETS:
        label = cm_label(offset)
        cutoffs[label], gains[label], slopes[label] = ac_response(settings, temp, code, rails, f"ac_{label}",
                                                                  offset, channel)
        noises[label] = input_noise(settings, temp, code, rails, f"noise_{label}", offset, channel)
        distortions[label], currents[label] = distortion_and_current(settings, temp, code, rails,
                                                                     f"tone_{label}", offset, channel)
        print(f"fc_{label}_khz = {cutoffs[label] / 1e3:.3f}")
        print(f"gain_1k_{label}_db = {gains[label]:.4f}")
        print(f"a2fc_{label}_db = {slopes[label]:.3f}")
        print(f"noise_{label}_uvrms = {noises[label] * 1e6:.3f}")
        print(f"hd3_{label}_dbc = {distortions[label]:.2f}")
    fc = figures.farthest(cutoffs, channel.cutoff_hz)[1]
    gain = figures.farthest(gains, 0.0)[1]
    print(f"fc_khz = {fc / 1e3:.3f}")
    print(f"gain_1k_db = {gain:.4f}")
    print(f"a2fc_db = {figures.farthest(slopes, BUTTERWORTH_A2FC_DB[channel.order])[1]:.3f}")
    print(f"noise_uvrms = {figures.largest(noises)[1] * 1e6:.3f}")
    print(f"hd3_dbc = {figures.largest(distortions)[1]:.2f}")
    print(f"idd_ua = {currents[cm_label(0.0)] * 1e6:.4f}")

    # held code at either end of the supply, against the corner's own supply
    ends = {}
    for supply in SUPPLY_ENDS_V:
        label = f"{supply:.2f}".replace(".", "v")
        ends[label], _, _ = ac_response(settings, temp, code, rails, f"ac_supply_{label}", channel=channel,
                                        vdd=supply)
        print(f"fc_{label}_khz = {ends[label] / 1e3:.3f}")
    print(f"supply_step_pct = {supply_step_pct(cutoffs[cm_label(0.0)], list(ends.values())):.3f}")
    print(f"calibrated = {int(calibrated(code, gain, fc, channel))}")


def print_calibration_current(settings, result):
    """The analog core's mean supply current through the calibration, and the channel's
    with the controller's added."""
    table = result["table"]
    core_amps = calibration_current(column(table, "time"), column(table, "i(vmeter)"),
                                    column(table, "v(cal_en)"), column(table, "v(done)"),
                                    settings["vdd"] / 2, after=result["t_pg"])
    print(f"idd_cal_core_ua = {core_amps * 1e6:.4f}")
    print(f"idd_cal_ua = {core_amps * 1e6 + CONTROLLER_CAL_UA:.4f}")


def calibrated(code, gain, fc, channel):
    """The search ended inside the code range and the filter passes and cuts near its cutoff."""
    return 0 < code < 63 and abs(gain) <= 3 and 0.5 * channel.cutoff_hz <= fc <= 2 * channel.cutoff_hz


def cutoff(settings, channel):
    temp = settings["temp"]
    result = calibrate(settings, temp, channel=channel)
    code, rails = result["code"], result["rails"]
    print(f"code = {code}")
    if result["t_done"] is None:
        print("done_rose = 0")
        print("calibrated = 0")
        return
    print("done_rose = 1")
    print(f"t_done_us = {(result['t_done'] - result['t_pg']) * 1e6:.3f}")
    print_calibration_current(settings, result)

    cutoffs, gains = {}, {}
    for offset in CM_OFFSETS:
        label = cm_label(offset)
        cutoffs[label], gains[label], _ = ac_response(settings, temp, code, rails, f"ac_{label}", offset, channel)
        print(f"fc_{label}_khz = {cutoffs[label] / 1e3:.3f}")
        print(f"gain_1k_{label}_db = {gains[label]:.4f}")
    fc = figures.farthest(cutoffs, channel.cutoff_hz)[1]
    gain = figures.farthest(gains, 0.0)[1]
    print(f"fc_khz = {fc / 1e3:.3f}")
    print(f"gain_1k_db = {gain:.4f}")
    print(f"calibrated = {int(calibrated(code, gain, fc, channel))}")


def drift(settings, channel):
    result = calibrate(settings, 27.0, channel=channel)
    if result["t_done"] is None:
        raise BenchError("the calibration at 27 C never raised done")
    code, rails = result["code"], result["rails"]
    print(f"code = {code}")
    fc_room, _, _ = ac_response(settings, 27.0, code, rails, "ac_room", channel=channel)
    fc_corner, _, _ = ac_response(settings, settings["temp"], code, rails, "ac_corner", channel=channel)
    print(f"fc_room_khz = {fc_room / 1e3:.3f}")
    print(f"fc_corner_khz = {fc_corner / 1e3:.3f}")
    print(f"fc_drift_pct = {(fc_corner / fc_room - 1) * 100:.3f}")


def recal(settings, channel):
    if channel.order != 2:
        raise BenchError("the request bench runs on the channel alone")
    result = calibrate(settings, settings["temp"], request_us=REQUEST_US, channel=channel)
    table = result["table"]
    bits = [column(table, f"v(code{bit})") for bit in range(6)]
    found = recal_figures(column(table, "time"), column(table, "v(pg)"), column(table, "v(done)"),
                          column(table, "v(cal_req)"), bits, settings["vdd"] / 2)
    print(f"code_powerup = {found['code_powerup']}")
    print(f"code_recal = {found['code_recal']}")
    print(f"recal_code_step = {found['recal_code_step']}")
    print(f"t_done_us = {found['t_done_us']:.3f}")
    print(f"t_recal_done_us = {found['t_recal_done_us']:.3f}")


# ---------------------------------------------------------------------------
# Disturbances during and after the calibration
# ---------------------------------------------------------------------------
DISTURBANCE_VPP = 0.05
STEP_VOLTS = {"step_up": (1.62, 1.98), "step_down": (1.98, 1.62)}
BROWNOUT_VOLTS = 1.2
BROWNOUT_US = 20
BROWNOUT_EDGE_US = 1
BROWNOUT_AT_US = RAMP_US + CAL_SPAN_US   # after the first done at every corner
RIPPLE_HZ = {"ripple_100k": 100e3, "ripple_997k": 997e3}
TONE_HZ = {"tone_10k": 10e3, "tone_95k": 95e3}
DISTURBANCES = (*RIPPLE_HZ, *TONE_HZ, *STEP_VOLTS, "brownout")


@dataclasses.dataclass
class Supply:
    text: str
    stop_us: float
    masked_us: float = None


def disturbance_from(text):
    """The case named by SIGNOFF_CASE."""
    if text is None or not text.strip():
        raise BenchError(f"the disturbance bench needs SIGNOFF_CASE, one of {', '.join(DISTURBANCES)}")
    case = text.strip()
    if case not in DISTURBANCES:
        raise BenchError(f"SIGNOFF_CASE {text!r}: unknown case, not one of {', '.join(DISTURBANCES)}")
    return case


def ripple_supply(vdd, hertz, vpp=DISTURBANCE_VPP):
    """The supply ramp, with a sine on it from power-good to done."""
    gate = (f"0.5 * (1 + tanh((v(pg) - {vdd / 2:g}) / 0.01)) "
            f"* 0.5 * (1 - tanh((v(done) - {vdd / 2:g}) / 0.01))")
    text = f"""
* supply ramp through the source resistance, with ripple from power-good to done
vsupply supply_ramp 0 pwl(0 0 {RAMP_US}u {vdd:g})
bripple supply supply_ramp v = {vpp / 2:g} * sin({2 * np.pi * hertz:.8g} * time) * {gate}
rsupply supply vdd {SUPPLY_OHMS:g}
vmeter vdd vdd_core 0
"""
    return Supply(text, RAMP_US + CAL_SPAN_US)


def brownout_supply(vdd):
    """The supply ramp, and a dip after done, long and deep enough to drop power-good."""
    down = BROWNOUT_AT_US + BROWNOUT_EDGE_US
    up = down + BROWNOUT_US
    back = up + BROWNOUT_EDGE_US
    text = f"""
* supply ramp through the source resistance, and a brown-out after done
vsupply supply 0 pwl(0 0 {RAMP_US}u {vdd:g} {BROWNOUT_AT_US}u {vdd:g} {down}u {BROWNOUT_VOLTS:g} {up}u {BROWNOUT_VOLTS:g} {back}u {vdd:g})
rsupply supply vdd {SUPPLY_OHMS:g}
vmeter vdd vdd_core 0
"""
    return Supply(text, back + RECAL_SPAN_US, back)


def brownout_figures(time, pg, done, bits, threshold):
    """Codes before and after a brown-out that drops power-good after done, and the
    time from power-good's return to the second done."""
    t_pg = figures.first_rise(time, pg, threshold)
    try:
        t_done = figures.first_rise(time, done, threshold, after=t_pg)
    except MeasureError:
        raise BenchError("done never rose after power-good") from None
    try:
        t_drop = first_fall(time, pg, threshold, after=t_done)
    except MeasureError:
        raise BenchError("power-good never fell after done") from None
    try:
        t_back = figures.first_rise(time, pg, threshold, after=t_drop)
    except MeasureError:
        raise BenchError("power-good never returned after the brown-out") from None
    try:
        t_cleared = first_fall(time, done, threshold, after=t_done)
    except MeasureError:
        raise BenchError("done never fell in the brown-out") from None
    if t_cleared > t_back:
        raise BenchError("done fell only after power-good had returned")
    try:
        t_again = figures.first_rise(time, done, threshold, after=t_back)
    except MeasureError:
        raise BenchError("done never rose again after the brown-out") from None
    return {"code_before": code_at(time, bits, threshold, t_drop),
            "code_after": code_at(time, bits, threshold, time[-1] + 1.0),
            "t_done_us": (t_done - t_pg) * 1e6, "t_recover_us": (t_again - t_back) * 1e6}


def shift_pct(clean, disturbed):
    if not clean > 0 or not disturbed > 0:
        raise BenchError(f"cutoffs {clean:g} and {disturbed:g}: both must be positive")
    return (disturbed / clean - 1) * 100


def plain_header(settings, folder):
    """The corner's header without the case, which is no number for ngspice."""
    text = Path(settings["header"]).read_text()
    text = re.sub(r"(?mi)^\.param\s+case\s*=.*\n", "", text)
    text = re.sub(r"(?mi)^(\*.*?)\s+case=\S+", r"\1", text)
    path = folder / "header_plain.spice"
    path.write_text(text)
    return dict(settings, header=str(path))


def disturb(settings, channel):
    if channel.order != 2:
        raise BenchError("the disturbance bench runs on the channel alone")
    case = disturbance_from(os.environ.get("SIGNOFF_CASE"))
    settings = plain_header(settings, settings["dir"])
    temp, vdd = settings["temp"], settings["vdd"]
    print(f"# case {case}")

    if case in STEP_VOLTS:
        calibrated_at, measured_at = STEP_VOLTS[case]
        result = calibrate(dict(settings, vdd=calibrated_at), temp)
        if result["t_done"] is None:
            raise BenchError(f"the calibration at {calibrated_at:g} V never raised done")
        code = clean_code = result["code"]
        clean, _, _ = ac_response(dict(settings, vdd=calibrated_at), temp, code, result["rails"], "ac_clean")
        disturbed, _, _ = ac_response(dict(settings, vdd=measured_at), temp, code, result["rails"], "ac_disturbed")
        print(f"vdd_calibration_v = {calibrated_at:g}")
        print(f"vdd_measured_v = {measured_at:g}")
    else:
        if case == "brownout":
            result = calibrate(settings, temp, supply=brownout_supply(vdd), name="disturbed")
            table = result["table"]
            found = brownout_figures(column(table, "time"), column(table, "v(pg)"), column(table, "v(done)"),
                                     [column(table, f"v(code{bit})") for bit in range(6)], vdd / 2)
            clean_code, code = found["code_before"], found["code_after"]
            print(f"t_done_us = {found['t_done_us']:.3f}")
            print(f"t_recover_us = {found['t_recover_us']:.3f}")
        else:
            plain = calibrate(settings, temp, share=True)
            if plain["t_done"] is None:
                raise BenchError("the clean calibration never raised done")
            if case in RIPPLE_HZ:
                result = calibrate(settings, temp, supply=ripple_supply(vdd, RIPPLE_HZ[case]), name="disturbed")
            else:
                tone = f"sin(0 {DISTURBANCE_VPP / 2:g} {TONE_HZ[case]:g})"
                result = calibrate(settings, temp, signal=tone, name="disturbed")
            if result["t_done"] is None:
                raise BenchError("the disturbed calibration never raised done")
            clean_code, code = plain["code"], result["code"]
            print(f"t_done_clean_us = {(plain['t_done'] - plain['t_pg']) * 1e6:.3f}")
            print(f"t_done_us = {(result['t_done'] - result['t_pg']) * 1e6:.3f}")
        rails = result["rails"]
        clean, _, _ = ac_response(settings, temp, clean_code, rails, "ac_clean")
        if code == clean_code:
            disturbed = clean
        else:
            disturbed, _, _ = ac_response(settings, temp, code, rails, "ac_disturbed")

    print(f"code_clean = {clean_code}")
    print(f"code_disturbed = {code}")
    print(f"code_step = {code - clean_code}")
    print(f"fc_clean_khz = {clean / 1e3:.3f}")
    print(f"fc_disturbed_khz = {disturbed / 1e3:.3f}")
    print(f"fc_shift_pct = {shift_pct(clean, disturbed):.3f}")


def main(argv):
    benches = {"channel": channel, "drift": drift, "cutoff": cutoff, "recal": recal, "disturb": disturb}
    if not argv or argv[0] not in benches:
        sys.exit(f"usage: channel.py {'|'.join(benches)} [--order 2|3]")
    try:
        chosen = channel_from(argv[1:])
        benches[argv[0]](environment(), chosen)
    except (BenchError, MeasureError) as error:
        sys.exit(f"{argv[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
