"""logic: the start-up calibration logic (rtl/cal_ctrl.sv) in Icarus.

benches/logic/cal_ctrl_tb.sv calibrates behavioural comparators of known offsets and checks the
codes, the clocks to cal_done and the outputs around it; benches/logic/reset_tb.sv looks for
unknown outputs after reset. Each is compiled with the RTL into $SIGNOFF_DIR and run with vvp;
its output is kept there as NAME.log.

Figures: failures (failed checks of both benches), cal_clocks (the most clocks from reset
release to cal_done over the calibrations), unknown_outputs (output bits found x or z, summed
over the reset test's checks) and checks (checks run by both).
"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso.logic_figures import LogicFiguresError, fail_lines, logic_figures  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "cal_ctrl.sv")
BENCHES = ["cal_ctrl_tb", "reset_tb"]
# s, a crash guard: each bench ends itself at a limit of simulated time
CRASH_GUARD = 300


def simulate(name, folder):
    """Compile and run one bench; its output, or the bench ends with the reason."""
    source = os.path.join(ROOT, "benches", "logic", name + ".sv")
    program = os.path.join(folder, name + ".vvp")
    log = os.path.join(folder, name + ".log")
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", program, RTL, source],
                               capture_output=True, text=True, timeout=CRASH_GUARD)
        if build.returncode != 0:
            with open(log, "w") as handle:
                handle.write(build.stdout + build.stderr)
            sys.exit("logic: iverilog failed on %s (%d); see %s" % (name, build.returncode, log))
        run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True,
                             timeout=CRASH_GUARD, cwd=folder)
    except subprocess.TimeoutExpired:
        sys.exit("logic: %s still running after %d s" % (name, CRASH_GUARD))
    with open(log, "w") as handle:
        handle.write(build.stdout + build.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit("logic: vvp exited with %d on %s; see %s" % (run.returncode, name, log))
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: SIGNOFF_DIR is not set; signoff gives the run folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit("logic: %s not found" % tool)
    os.makedirs(folder, exist_ok=True)

    outputs = {name: simulate(name, folder) for name in BENCHES}
    try:
        figures = logic_figures(outputs["cal_ctrl_tb"], outputs["reset_tb"])
    except LogicFiguresError as error:
        sys.exit("logic: %s" % error)

    for name in BENCHES:
        for line in fail_lines(outputs[name]):
            print("%s: %s" % (name, line))
    for name in ("failures", "cal_clocks", "unknown_outputs", "checks"):
        print("%s = %d" % (name, figures[name]))


if __name__ == "__main__":
    main()
