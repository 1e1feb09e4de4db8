"""The adc bench's convergence test: its figures against the same transient at a tighter reltol.

The transient leaves its step to the error control, so we rerun it with reltol three times
tighter and hold the figures to these bounds. A decision that comes after its strobe has no
determined outcome at any tolerance (doc/failures.md), so a level's code is held equal only when
every slice decided before its strobe in both runs.
"""

import re

LATENCY_NS = 1.0        # each conversion's latency
POWER_PART = 0.01       # the supply power, as a part of the looser run's
MARGIN_NS = 1.0         # each positive strobe margin
TRIM_CODES = 1          # each trim code: a search's last step decides on under half a step

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ConvergenceError(ValueError):
    """A figure is missing or garbled."""


def read_figures(text):
    """The `name = number` lines of a bench's output, by name; other lines are skipped."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise ConvergenceError("%s = %r is not a number" % (name, value))
    if not figures:
        raise ConvergenceError("no figures in the bench's output")
    return figures


def figure(figures, name, which):
    if name not in figures:
        raise ConvergenceError("the %s run has no %s" % (which, name))
    return figures[name]


def compare(loose, tight):
    """Rows (figure, loose value, tight value, bound, held) and whether every judged row held.

    bound is None for a row that is printed and not judged (the code of a level that some slice
    decided after its strobe in either run). Every level and trim of the loose run must be in the
    tight one.
    """
    codes = sorted(name[len("code_"):] for name in loose if re.fullmatch(r"code_\d\d", name))
    if not codes:
        raise ConvergenceError("the looser run converts no level")
    rows = []

    def held(name, bound, relative=False):
        a, b = figure(loose, name, "looser"), figure(tight, name, "tighter")
        limit = bound * abs(a) if relative else bound
        rows.append((name, a, b, limit, abs(a - b) <= limit))

    for code in codes:
        held("latency_%s_ns" % code, LATENCY_NS)
        margin = "margin_%s_ns" % code
        in_time = True
        if margin in loose or margin in tight:
            a, b = figure(loose, margin, "looser"), figure(tight, margin, "tighter")
            in_time = a > 0 and b > 0
            if in_time:
                held(margin, MARGIN_NS)
            else:
                rows.append((margin, a, b, None, True))
        name = "code_" + code
        if in_time:
            held(name, 0)
        else:
            rows.append((name, figure(loose, name, "looser"), figure(tight, name, "tighter"), None, True))
    held("power_uw", POWER_PART, relative=True)
    for k in range(1, 7):
        held("trim%d" % k, TRIM_CODES)
    return rows, all(row[4] for row in rows)


def report(rows):
    """The rows as text, one a line."""
    lines = []
    for name, a, b, bound, ok in rows:
        judged = "not judged (a decision after its strobe)" if bound is None else \
            ("held within %.4g" % bound if ok else "MOVED beyond %.4g" % bound)
        lines.append("%-16s %12.6g %12.6g  %s" % (name, a, b, judged))
    return "\n".join(lines)
