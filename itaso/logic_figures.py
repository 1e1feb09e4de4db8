"""Figures of the calibration logic's Icarus benches (benches/logic.py).

benches/logic/cal_ctrl_tb.sv prints `failures`, `cal_clocks` and `checks`, a line `case NAME: N
clocks, ...` for each calibration it checks and a `FAIL: ...` line for each failed check;
benches/logic/reset_tb.sv prints `failures`, `checks` and `unknown_outputs` and its own FAIL lines.

Every function raises LogicFiguresError when its input can't give a figure, so the bench fails
instead of printing a default.
"""

import re

CASE = re.compile(r"^case (.+?): (\S+) clocks\b")


class LogicFiguresError(RuntimeError):
    pass


def _count(value, what):
    if not re.fullmatch(r"\d+", value):
        raise LogicFiguresError("%s is not a whole number: %r" % (what, value))
    return int(value)


def read_counts(text, names):
    """The counts printed as `name = N` in text for each of names, as a dict of ints.

    Each name must be printed exactly once, on a line of its own, as a whole number; a missing,
    repeated or garbled value raises LogicFiguresError.
    """
    counts = {}
    for name in names:
        pattern = re.compile(r"^\s*%s\s*=(.*)$" % re.escape(name), re.MULTILINE)
        found = pattern.findall(text)
        if not found:
            raise LogicFiguresError("no value printed for %s" % name)
        if len(found) > 1:
            raise LogicFiguresError("%s printed %d times" % (name, len(found)))
        counts[name] = _count(found[0].strip(), name)
    return counts


def fail_lines(text):
    """The lines that report a failed check, in order."""
    return [line for line in text.splitlines() if line.startswith("FAIL:")]


def case_clocks(text):
    """{case: clocks from reset release to cal_done} from the `case NAME: N clocks` lines.

    A case printed twice, a garbled line starting `case ` or no case at all raises.
    """
    clocks = {}
    for line in text.splitlines():
        if not line.startswith("case "):
            continue
        match = CASE.match(line)
        if match is None:
            raise LogicFiguresError("garbled case line: %r" % line)
        name = match.group(1)
        if name in clocks:
            raise LogicFiguresError("case %s printed twice" % name)
        clocks[name] = _count(match.group(2), "clocks of case %s" % name)
    if not clocks:
        raise LogicFiguresError("no case printed")
    return clocks


def bench_counts(text, names):
    """read_counts of failures, checks and names, with failures equal to the FAIL lines and at
    least one check run."""
    counts = read_counts(text, ["failures", "checks"] + list(names))
    lines = len(fail_lines(text))
    if counts["failures"] != lines:
        raise LogicFiguresError("failures = %d, but %d FAIL lines" % (counts["failures"], lines))
    if counts["checks"] < 1:
        raise LogicFiguresError("no check ran")
    return counts


def calibration_figures(text):
    """failures, checks and cal_clocks of cal_ctrl_tb; cal_clocks must be the worst of its cases."""
    counts = bench_counts(text, ["cal_clocks"])
    worst = max(case_clocks(text).values())
    if counts["cal_clocks"] != worst:
        raise LogicFiguresError("cal_clocks = %d, but the worst case took %d" % (counts["cal_clocks"], worst))
    return counts


def reset_figures(text):
    """failures, checks and unknown_outputs of reset_tb; an unknown output bit is a failed check."""
    counts = bench_counts(text, ["unknown_outputs"])
    if counts["unknown_outputs"] > 0 and counts["failures"] == 0:
        raise LogicFiguresError("%d unknown output bits, but no failed check" % counts["unknown_outputs"])
    return counts


def logic_figures(calibration_texts, reset_text):
    """The bench's figures from the calibration bench's outputs (one a trim step) and the reset
    test's: failures and checks of all, the most cal_clocks, and the reset test's unknown_outputs."""
    if isinstance(calibration_texts, str) or not calibration_texts:
        raise LogicFiguresError("need a list of one or more calibration outputs")
    calibrations = [calibration_figures(text) for text in calibration_texts]
    reset = reset_figures(reset_text)
    return {"failures": sum(c["failures"] for c in calibrations) + reset["failures"],
            "cal_clocks": max(c["cal_clocks"] for c in calibrations),
            "unknown_outputs": reset["unknown_outputs"],
            "checks": sum(c["checks"] for c in calibrations) + reset["checks"]}
