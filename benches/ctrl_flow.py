# ---------------------------------------------------------------------------
# ctrl_flow.py   sar_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_reports import (FlowReportError, read_power_w, read_route_violations,
                                  read_size, read_timing)

DESIGN     = ROOT / "flow" / "sar_ctrl"
CONFIG     = DESIGN / "config.mk"
SDC        = DESIGN / "constraint.sdc"
STA_SCRIPT = DESIGN / "final_sta.tcl"
STAGE      = Path("sky130hd") / "sar_ctrl" / "base"
SUPPLY_V   = 1.8
CORES      = 2

# Liberty views of the final timing, as in config.mk, and the typical one
LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


def fail(message):
    print(f"ctrl_flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        fail(f"{name} is not set")
    return Path(value)


def inside(path, folder):
    try:
        path.resolve().relative_to(folder.resolve())
    except ValueError:
        return False
    return True


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                cwd=cwd).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, see {log}")


def main():
    flow_home = environment("FLOW_HOME")
    pdk_root  = environment("PDK_ROOT")
    out       = environment("SIGNOFF_DIR").resolve()
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the path")
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile under {flow_home}")
    if inside(out, flow_home) or inside(out, Path("/opt")):
        fail(f"{out} lies inside the installed flow")
    library = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in LIBERTY.values():
        if not (library / name).is_file():
            fail(f"Liberty view {library / name} is missing")

    # A stale run must not stand in for this one
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, NUM_CORES=str(CORES))
    started = time.monotonic()

    # -----------------------------------------------------------------------
    # Stock flow
    # -----------------------------------------------------------------------
    # The flow runs from its own work folder, not from FLOW_HOME, because
    # some steps write scratch files into the current folder.
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}"], out / "flow.log", env, work)
    flow_seconds = time.monotonic() - started

    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    logs    = work / "logs" / STAGE
    for path in (results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            fail(f"the flow left no {path}")

    # -----------------------------------------------------------------------
    # Final timing one corner at a time, and typical power
    # -----------------------------------------------------------------------
    def analyse(corner, analysis):
        report = out / f"{analysis}_{corner}.rpt"
        sta_env = dict(env, CTRL_ODB=str(results / "6_final.odb"),
                       CTRL_SPEF=str(results / "6_final.spef"),
                       CTRL_LIBERTY=str(library / LIBERTY[corner]),
                       CTRL_SDC_FILE=str(SDC), CTRL_REPORT=str(report),
                       CTRL_ANALYSIS=analysis)
        run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
             str(STA_SCRIPT)], out / f"{analysis}_{corner}.log", sta_env, work)
        return report

    try:
        timing = {corner: read_timing(analyse(corner, "timing")) for corner in ("slow", "fast")}
        power_w = read_power_w(analyse("typical", "power"))
        violations = read_route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        cells, area = read_size(logs / "6_report.log")
    except FlowReportError as error:
        fail(str(error))

    # -----------------------------------------------------------------------
    # Figures
    # -----------------------------------------------------------------------
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
    for corner in ("slow", "fast"):
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    print(f"power_uw = {power_w * 1e6:.4f}")
    print(f"idd_ua = {power_w / SUPPLY_V * 1e6:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:g}")
    for corner in ("slow", "fast"):
        for side in ("setup", "hold"):
            print(f"gate_{side}_checks_{corner} = {timing[corner][side + '_gating_checks']}")
            print(f"gate_{side}_slack_{corner}_ns = {timing[corner][side + '_gating_slack_ns']:.4f}")
    print(f"flow_minutes = {flow_seconds / 60:.2f}")
    print(f"total_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main()
