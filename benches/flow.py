#!/usr/bin/env python3
"""flow: the stock OpenROAD flow (ORFS) on the calibration logic, then its slack at two corners.

Runs `make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=$SIGNOFF_DIR/orfs` (synthesis to
the routed 6_final.odb on sky130_fd_sc_hd, repaired at the slow and fast corners; make's output in
orfs/flow.log), then OpenSTA once for each corner (flow/sta_corner.tcl, its output in
orfs/sta_CORNER.log): that corner's Liberty alone, the routed database, the flow's SPEF (one
nominal extraction) and the committed SDC, which carries the 5% early and late derates.

Figures: violations (the detailed router's count, where its last DRT-0199 log line and its
metrics agree), setup_slack_ns and hold_slack_ns (worst over both corners) and each corner's,
die_area_um2 and core_area_um2 of the routed block, cells (its instances, taps included, fill
not) and flow_seconds (make's wall time).
"""

import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso import flow_figures as ff  # noqa: E402

CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "cal_ctrl.sdc")
STA_SCRIPT = os.path.join(ROOT, "flow", "sta_corner.tcl")
# each corner's Liberty, by its variable in the configuration
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
STAGE = os.path.join("sky130hd", "cal_ctrl", "base")
TOOLS = ["make", "openroad", "yosys", "klayout"]
CORES = "2"


def fail(message):
    sys.exit("flow: %s" % message)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail("can't read %s: %s" % (path, error))


def environment():
    """The run folder and the environment for make and openroad; ends the bench if one is missing."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set; signoff sets it to the run folder")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.path.isdir(os.environ.get(name, "")):
            fail("%s is not set to a folder" % name)
    for tool in TOOLS:
        if not shutil.which(tool):
            fail("%s is not on the PATH" % tool)
    variables = dict(os.environ)
    variables.setdefault("NUM_CORES", CORES)
    return os.path.abspath(folder), variables


def make(work, variables, targets, log):
    """make in the flow's tree on our configuration; its output goes to log."""
    command = ["make", "-C", variables["FLOW_HOME"], "DESIGN_CONFIG=" + CONFIG, "WORK_HOME=" + work]
    with open(log, "w") as handle:
        result = subprocess.run(command + targets, env=variables, stdout=handle,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        fail("make %s exited with %d; see %s" % (" ".join(targets), result.returncode, log))
    return read(log)


def liberty_files(work, variables):
    """Each corner's Liberty file, as the configuration names it."""
    text = make(work, variables, ["print-" + name for name in CORNERS.values()],
                os.path.join(work, "variables.log"))
    files = {}
    for corner, name in CORNERS.items():
        path = ff.make_variable(text, name)
        if not os.path.isfile(path):
            fail("%s Liberty %s is missing" % (corner, path))
        files[corner] = path
    return files


def corner_slacks(work, variables, corner, liberty):
    """Worst setup and hold slack at one corner, from its own OpenSTA run."""
    results = os.path.join(work, "results", STAGE)
    corner_variables = dict(variables, CORNER_LIBERTY=liberty, CORNER_SDC=SDC,
                            CORNER_ODB=os.path.join(results, "6_final.odb"),
                            CORNER_SPEF=os.path.join(results, "6_final.spef"))
    for name in ("CORNER_ODB", "CORNER_SPEF"):
        if not os.path.isfile(corner_variables[name]):
            fail("%s is missing" % corner_variables[name])
    log = os.path.join(work, "sta_%s.log" % corner)
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-exit", "-no_init", STA_SCRIPT], env=corner_variables,
                                stdout=handle, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        fail("openroad at %s exited with %d; see %s" % (corner, result.returncode, log))
    return ff.worst_slacks(read(log))


def main():
    folder, variables = environment()
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    try:
        libraries = liberty_files(work, variables)
        start = time.time()
        make(work, variables, [], os.path.join(work, "flow.log"))
        seconds = time.time() - start
        slacks = {corner: corner_slacks(work, variables, corner, path) for corner, path in libraries.items()}
        logs = os.path.join(work, "logs", STAGE)
        violations = ff.violations(read(os.path.join(logs, "5_2_route.log")),
                                   read(os.path.join(logs, "5_2_route.json")))
        report = read(os.path.join(logs, "6_report.json"))
        die = ff.json_metric(report, "finish__design__die__area")
        core = ff.json_metric(report, "finish__design__core__area")
        cells = ff.count_metric(report, "finish__design__instance__count")
        setup = ff.worst({corner: slack["setup"] for corner, slack in slacks.items()})
        hold = ff.worst({corner: slack["hold"] for corner, slack in slacks.items()})
    except ff.FlowFiguresError as error:
        fail(str(error))
    print("violations = %d" % violations)
    print("setup_slack_ns = %.4f" % setup)
    print("hold_slack_ns = %.4f" % hold)
    for kind in ("setup", "hold"):
        for corner, slack in slacks.items():
            print("%s_slack_%s_ns = %.4f" % (kind, corner, slack[kind]))
    print("die_area_um2 = %.1f" % die)
    print("core_area_um2 = %.1f" % core)
    print("cells = %d" % cells)
    print("flow_seconds = %.1f" % seconds)


if __name__ == "__main__":
    main()
