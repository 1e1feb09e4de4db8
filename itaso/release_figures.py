"""Figures of the release bench: each slice's toggle and decision time, stepped against static."""

import math

from itaso.measure import MeasureError


def _number(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError("%s is %r" % (what, value))
    return float(value)


def worst_signed(values, what):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = [_number(v, what) for v in values]
    if not values:
        raise MeasureError("no %s" % what)
    return max(values, key=abs)


def slice_figures(k, found):
    """One slice's figures from its runs.

    found holds 'static' and 'stepped' toggle points (mV), 'late' (the static toggle with the
    strobe later, mV), and 'time_static' / 'time_stepped', each a pair of decision times (ns)
    for the input half an LSB under and over the tap. A slice without higher groups (the MSB)
    has no 'stepped' and no times.
    """
    figures = {}
    static = _number(found["static"], "slice %d's static toggle" % k)
    figures["late_%d_mv" % k] = _number(found["late"], "slice %d's late toggle" % k) - static
    if "stepped" in found:
        figures["shift_%d_mv" % k] = _number(found["stepped"], "slice %d's stepped toggle" % k) - static
        pairs = [found["time_static"], found["time_stepped"]]
        if any(len(pair) != 2 for pair in pairs):
            raise MeasureError("slice %d: decision times come in pairs (under, over)" % k)
        (under_static, over_static), (under_stepped, over_stepped) = [
            [_number(t, "slice %d's decision time" % k) for t in pair] for pair in pairs]
        if min(under_static, over_static, under_stepped, over_stepped) <= 0:
            raise MeasureError("slice %d: a decision time before its release" % k)
        figures["time_under_%d_ns" % k] = under_stepped
        figures["time_over_%d_ns" % k] = over_stepped
        figures["dtime_%d_ns" % k] = worst_signed([under_stepped - under_static, over_stepped - over_static],
                                                  "slice %d's decision time change" % k)
    return figures


def combine(per_slice):
    """The bench's figures from each slice's: every slice's own, and the worst of each kind."""
    if not per_slice:
        raise MeasureError("no slices")
    own = {}
    for one in per_slice:
        own.update(one)
    figures = dict(own)
    for kind, unit in (("shift", "mv"), ("late", "mv"), ("dtime", "ns")):
        values = [v for name, v in own.items() if name.startswith(kind + "_") and name.endswith("_" + unit)]
        figures["%s_%s" % (kind, unit)] = worst_signed(values, kind)
    return figures
