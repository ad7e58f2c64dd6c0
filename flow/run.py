#!/usr/bin/env python3
"""Runs ilotrim_digital through the stock ORFS flow on sky130hd and times the routed design at each corner.

Extra NAME=value arguments go to the flow's make, for example DESIGN_NAME and VERILOG_FILES of another top.
"""

import os
import resource
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
sys.path.insert(0, FLOW)

import reports  # noqa: E402

CORNERS = ("slow", "fast")
CORES = 2


def make_command(work, settings, targets):
    return (["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk",
             f"WORK_HOME={work}", f"NUM_CORES={CORES}", f"PROJECT_ROOT={ROOT}"] + settings + targets)


def run(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        sys.exit(f"{os.path.basename(command[0])} failed with code {result.returncode}, see {log_path}")
    with open(log_path) as log:
        return log.read()


def flow_variables(work, settings, names):
    text = run(make_command(work, settings, [f"print-{name}" for name in names]),
               os.path.join(os.path.dirname(work), "variables.log"))
    values = {}
    for line in text.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        sys.exit(f"the flow does not define {' '.join(missing)}")
    return values


def read(path):
    if not os.path.isfile(path):
        sys.exit(f"{path} was not written")
    with open(path) as handle:
        return handle.read()


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    settings = sys.argv[1:]
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)
    start = time.monotonic()

    # FLOW
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    paths = flow_variables(orfs, settings, names)
    results = paths["RESULTS_DIR"]
    # The flow stops at its final report, which writes the database and SPEF that are timed below. No check
    # reads the GDS that the finish target would stream.
    report = os.path.join(paths["LOG_DIR"], "6_report.log")
    run(make_command(orfs, settings, [report]), os.path.join(work, "orfs.log"))

    # TIMING, ONE CORNER A SESSION
    timing = {}
    for corner in CORNERS:
        environment = dict(os.environ, LIBERTY=paths[f"{corner.upper()}_LIB_FILES"],
                           ODB=os.path.join(results, "6_final.odb"),
                           SPEF=os.path.join(results, "6_final.spef"),
                           SDC=os.path.join(FLOW, "constraint.sdc"))
        for name in ("ODB", "SPEF"):
            if not os.path.isfile(environment[name]):
                sys.exit(f"{environment[name]} was not written")
        timing[corner] = run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                              os.path.join(FLOW, "sta.tcl")],
                             os.path.join(work, f"timing_{corner}.log"), environment)

    try:
        worst = reports.worst_slacks(timing)
        corner_figures = {corner: reports.corner_slacks(text) for corner, text in timing.items()}
        layout = reports.printed_figures(timing[CORNERS[0]], ["cell_count", "die_width_um", "die_height_um"])
        violations = reports.route_violations(read(os.path.join(paths["LOG_DIR"], "5_2_route.log")),
                                              read(os.path.join(paths["REPORTS_DIR"], "5_route_drc.rpt")))
    except ValueError as error:
        sys.exit(f"flow reports: {error}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, figures in corner_figures.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.3f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {int(layout['cell_count'])}")
    print(f"die_width_um = {layout['die_width_um']:.2f}")
    print(f"die_height_um = {layout['die_height_um']:.2f}")
    print(f"flow_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"flow_wall_min = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    main()
