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
# uV: both ends and the middle of the trim step's 1.5 to 2.5 mV range (rows trim_step, DR-8)
TRIM_STEPS = (1500, 1800, 2500)
# s, a crash guard: each bench ends itself at a limit of simulated time
CRASH_GUARD = 300


def simulate(name, folder, step=None):
    """Compile and run one bench, at a trim step if given; its output, or the bench ends."""
    source = os.path.join(ROOT, "benches", "logic", name + ".sv")
    run_name = name if step is None else "%s_step%d" % (name, step)
    program = os.path.join(folder, run_name + ".vvp")
    log = os.path.join(folder, run_name + ".log")
    override = [] if step is None else ["-P%s.STEP=%d" % (name, step)]
    try:
        build = subprocess.run(["iverilog", "-g2012"] + override + ["-o", program, RTL, source],
                               capture_output=True, text=True, timeout=CRASH_GUARD)
        if build.returncode != 0:
            with open(log, "w") as handle:
                handle.write(build.stdout + build.stderr)
            sys.exit("logic: iverilog failed on %s (%d); see %s" % (run_name, build.returncode, log))
        run = subprocess.run(["vvp", "-n", program], capture_output=True, text=True,
                             timeout=CRASH_GUARD, cwd=folder)
    except subprocess.TimeoutExpired:
        sys.exit("logic: %s still running after %d s" % (run_name, CRASH_GUARD))
    with open(log, "w") as handle:
        handle.write(build.stdout + build.stderr + run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit("logic: vvp exited with %d on %s; see %s" % (run.returncode, run_name, log))
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic: SIGNOFF_DIR is not set; signoff gives the run folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit("logic: %s not found" % tool)
    os.makedirs(folder, exist_ok=True)

    calibrations = {step: simulate("cal_ctrl_tb", folder, step) for step in TRIM_STEPS}
    reset = simulate("reset_tb", folder)
    try:
        figures = logic_figures([calibrations[step] for step in TRIM_STEPS], reset)
    except LogicFiguresError as error:
        sys.exit("logic: %s" % error)

    for step in TRIM_STEPS:
        for line in fail_lines(calibrations[step]):
            print("cal_ctrl_tb at a %d uV step: %s" % (step, line))
    for line in fail_lines(reset):
        print("reset_tb: %s" % line)
    for name in ("failures", "cal_clocks", "unknown_outputs", "checks"):
        print("%s = %d" % (name, figures[name]))


if __name__ == "__main__":
    main()
