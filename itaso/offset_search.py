"""Trim search and toggle-point bisection for the comparator offset bench.

Both work on a decision function that runs one conversion and returns the bit the
comparator latched (True for D = 1), so the same code drives ngspice in the bench
and a model comparator in the tests.
"""

import math
import re

TRIM_BITS = 4
TRIM_MAX = 2 ** TRIM_BITS - 1


class SearchError(RuntimeError):
    """A search could not run or a simulator answer could not be read."""


def read_value(text, name):
    """Return the last `name = number` value printed in text.

    Raises SearchError when the name is missing or its value is not a finite number.
    """
    pattern = re.compile(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if not found:
        raise SearchError("no value printed for %s" % name)
    try:
        value = float(found[-1])
    except ValueError:
        raise SearchError("value of %s is not a number: %r" % (name, found[-1]))
    if not math.isfinite(value):
        raise SearchError("value of %s is not finite: %r" % (name, found[-1]))
    return value


def trim_search(decide):
    """Successive search of the trim code, MSB first, as the calibration logic runs it.

    decide(code) converts the input at the comparator's threshold with that code.
    D = 1 means the threshold is still too low, so the trial bit is kept.
    """
    code = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        if decide(trial):
            code = trial
    return code


def find_toggle(decide_at, low, high, tolerance, max_steps=60):
    """Bisect the input at which the decision changes from 0 to 1.

    decide_at(x) converts input offset x (any unit) and returns True for D = 1.
    The bracket [low, high] is widened, keeping its width doubling, until the
    decision is 0 at low and 1 at high. Returns the bracket's middle once it is
    narrower than tolerance.
    """
    if not high > low or not tolerance > 0:
        raise SearchError("bad bracket or tolerance")
    steps = 0
    width = high - low
    while decide_at(low):
        steps += 1
        if steps > max_steps:
            raise SearchError("decision stays 1 down to %g" % low)
        high = low
        width *= 2
        low -= width
    while not decide_at(high):
        steps += 1
        if steps > max_steps:
            raise SearchError("decision stays 0 up to %g" % high)
        low = high
        width *= 2
        high += width
    while high - low > tolerance:
        steps += 1
        if steps > max_steps:
            raise SearchError("bisection did not converge")
        middle = 0.5 * (low + high)
        if decide_at(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def predict_toggle(code, known, step):
    """Toggle point (mV) at trim code `code`, predicted from those measured (`known`, code -> mV):
    along the line through the two measured codes nearest to it, or from the one measured at
    `step` mV a code. A prediction only places a bracket, which find_toggle widens if wrong.
    """
    if not known:
        raise SearchError("no toggle point to predict code %r from" % code)
    values = list(known.values()) + [step]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise SearchError("toggle point or step is not a number: %r, %r" % (known, step))
    nearest = sorted(known, key=lambda c: (abs(c - code), c))[:2]
    if len(nearest) == 1:
        return known[nearest[0]] + step * (code - nearest[0])
    a, b = nearest
    return known[a] + (known[b] - known[a]) / (b - a) * (code - a)


def trim_step(toggle_low_code, toggle_high_code, codes=TRIM_MAX):
    """Average trim step from the toggle points at code 0 and code 15."""
    return (toggle_high_code - toggle_low_code) / codes


def segment_steps(toggle0, toggle7, toggle8, toggle15):
    """Trim step over codes 0..7, 7..8 and 8..15 from four toggle points (mV a code).

    A higher code raises the threshold, so the toggle points must rise with the code; a map
    that does not is garbled, and fails.
    """
    points = (toggle0, toggle7, toggle8, toggle15)
    if any(not math.isfinite(point) for point in points):
        raise SearchError("toggle point is not a number: %r" % (points,))
    if not toggle0 < toggle7 < toggle8 < toggle15:
        raise SearchError("toggle points do not rise with the trim code: %r" % (points,))
    return ((toggle7 - toggle0) / 7, toggle8 - toggle7, (toggle15 - toggle8) / 7)


def end_code(code):
    """True when the search stopped at one end of the trim range."""
    return code in (0, TRIM_MAX)
