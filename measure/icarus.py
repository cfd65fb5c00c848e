# ---------------------------------------------------------------------------
# icarus.py   Icarus runs of the logic benches and their counts
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .ngspice import MeasureError

# Every bench ends its log with this line, so a run cut short by a crash or
# a $fatal can be told from one that finished.
END_LINE = "end of bench"

_COUNT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def read_counts(text, names, nonzero=()):
    """Counts printed once each as 'name = N' by a finished logic bench.

    A count named in nonzero must be above 0, so a bench that checked nothing fails.
    """
    lines = text.splitlines()
    if not any(line.strip() == END_LINE for line in lines):
        raise MeasureError(f"the bench did not finish (no '{END_LINE}' line)")
    counts = {}
    for number, line in enumerate(lines, start=1):
        match = _COUNT.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in counts:
            raise MeasureError(f"line {number}: {match[1]} is printed twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise MeasureError(f"line {number}: {match[1]} is not a count: '{match[2][:40]}'")
        counts[match[1]] = int(match[2])
    missing = [name for name in names if name not in counts]
    if missing:
        raise MeasureError(f"no line for {', '.join(missing)}")
    for name in nonzero:
        if counts[name] == 0:
            raise MeasureError(f"{name} is 0, so the bench checked nothing")
    return counts


def simulate(name, sources, folder, plusargs=(), top=None, parameters=None):
    """Compiles SystemVerilog sources with iverilog, runs vvp in folder, returns its log.

    parameters sets the top module's own parameters, so it needs top."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on the PATH")
    if parameters and not top:
        raise MeasureError("simulate: top-level parameters need the top module's name")
    folder = Path(folder)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-Wall", "-o", str(image)]
    if top:
        command += ["-s", top]
    for key, value in (parameters or {}).items():
        if not re.fullmatch(r"[A-Za-z_]\w*", key) or not re.fullmatch(r"-?\d+", str(value)):
            raise MeasureError(f"simulate: parameter {key} = {value!r} is not a name and an integer")
        command.append(f"-P{top}.{key}={value}")
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise MeasureError(f"iverilog failed (exit {compiled.returncode}):\n"
                           + (compiled.stdout + compiled.stderr)[-2000:])

    ran = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=folder,
                         capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    log.write_text(text)
    if ran.returncode != 0:
        raise MeasureError(f"vvp exited {ran.returncode}, log in {log}:\n{text[-2000:]}")
    return text


def print_counts(name, sources, folder, figures, nonzero, echo, plusargs=(), top=None):
    """Runs a logic bench, copies its lines that start with echo to stderr, and
    prints its counts as figures."""
    log = simulate(name, sources, folder, plusargs, top)
    counts = read_counts(log, figures, nonzero=nonzero)
    for line in log.splitlines():
        if line.startswith(echo):
            print(line, file=sys.stderr)
    for figure in figures:
        print(f"{figure} = {counts[figure]}")
