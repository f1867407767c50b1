#!/usr/bin/env python3
# ==============================================================================
# flow.py    Command bench of the logic's OpenROAD flow
# ==============================================================================

import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import flow_reports  # noqa: E402

DESIGN = "satloop_logic"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 55
STA_MINUTES = 3


class BenchError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(step, command, log, env, minutes=STA_MINUTES):
    """Runs a command with its output in log, and returns that output."""
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=ROOT, env=env, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{step} ran past {minutes} minutes, see {log}") from None
    text = pathlib.Path(log).read_text(errors="replace")
    if result.returncode != 0:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        raise BenchError(f"{step} exited {result.returncode} ({last[0].strip()[:160]}), "
                         f"see {log}")
    return text


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow(work, cores):
    """Runs the flow afresh and returns its results and reports folders."""
    work.mkdir(parents=True, exist_ok=True)
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part / PLATFORM / DESIGN, ignore_errors=True)
    env = dict(os.environ, NUM_CORES=str(cores))
    run("the flow", ["bash", str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log",
        env, minutes=FLOW_MINUTES)
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")
    return results, reports


# ------------------------------------------------------------------------------
# Timing and rule check
# ------------------------------------------------------------------------------

def time_corner(work, results, corner, cores):
    library = pathlib.Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    env = dict(os.environ,
               STA_LIBERTY=str(library / LIBERTY[corner]),
               STA_ODB=str(results / "6_final.odb"),
               STA_SDC=str(ROOT / "flow" / "constraint.sdc"),
               STA_SPEF=str(results / "6_final.spef"))
    return run(f"timing at {corner}",
               ["openroad", "-no_init", "-no_splash", "-threads", str(cores), "-exit",
                str(ROOT / "flow" / "sta.tcl")], work / f"sta_{corner}.log", env)


def check_rules(work, results, cores):
    report = work / "drc_final.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ, DRC_ODB=str(results / "6_final.odb"), DRC_REPORT=str(report))
    run("the rule check", ["openroad", "-no_init", "-no_splash", "-threads", str(cores),
                           "-exit", str(ROOT / "flow" / "drc.tcl")], work / "drc.log", env)
    return flow_reports.drc_violations(read(report))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    started = time.monotonic()
    try:
        cores = os.environ.get("NUM_CORES", "2")
        if not cores.isdigit() or int(cores) < 1:
            raise BenchError(f"NUM_CORES is '{cores}', not a count")
        cores = int(cores)
        for tool in ("openroad", "yosys", "klayout", "make"):
            if shutil.which(tool) is None:
                raise BenchError(f"missing tool: {tool}")
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("PDK_ROOT is not set")

        results, reports = flow(work, cores)
        flow_wall = time.monotonic() - started

        setup, hold = {}, {}
        for corner in LIBERTY:
            text = time_corner(work, results, corner, cores)
            setup[corner] = flow_reports.worst_slack(text, "max")
            hold[corner] = flow_reports.worst_slack(text, "min")
            if corner == "slow":
                design = flow_reports.design_figures(text)

        violations = check_rules(work, results, cores)
        router_violations = flow_reports.drc_violations(read(reports / "5_route_drc.rpt"))
        power = flow_reports.power_by_corner(read(reports / "6_finish.rpt"), list(LIBERTY))
    except (BenchError, flow_reports.ReportError, OSError) as error:
        print(f"flow bench failed: {error}")
        return 1

    worst_setup, _ = flow_reports.worst(setup)
    worst_hold, _ = flow_reports.worst(hold)
    worst_power, _ = flow_reports.highest(power)

    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_violations = {violations}")
    print(f"router_violations = {router_violations}")
    print(f"logic_power_mw = {worst_power * 1e3:.3f}")
    for corner in LIBERTY:
        print(f"logic_power_{corner}_mw = {power[corner] * 1e3:.3f}")
    print(f"logic_cells = {design['cells']:.0f}")
    print(f"logic_cell_area_um2 = {design['cell_area_um2']:.0f}")
    print(f"logic_area_um2 = {design['core_area_um2']:.0f}")
    print(f"flow_wall_s = {flow_wall:.0f}")
    print(f"flow_cpu_s = {cpu_seconds():.1f}")
    print(f"flow_cores = {cores}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
