"""Waveform measurements of the whole-converter transient.

Every function raises MeasureError when its input can't give a figure (a missing trace, a
garbled file, an edge that never comes), so a bench that calls them fails instead of printing
a default.
"""

import math
import warnings

import numpy as np


class MeasureError(Exception):
    pass


# wrdata files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The header must name the scale and then exactly `names`, in that order (case aside).
    Returns the time array and a dict of value arrays keyed by `names`.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                data = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasureError("no waveform file %s (%s)" % (path, error))
    except ValueError as error:
        raise MeasureError("%s is garbled (%s)" % (path, error))
    wanted = ["time"] + [name.lower() for name in names]
    if [word.lower() for word in header] != wanted:
        raise MeasureError("%s names %s, expected %s" % (path, " ".join(header) or "nothing", " ".join(wanted)))
    if data.shape[0] < 2 or data.shape[1] != len(wanted):
        raise MeasureError("%s holds %d rows of %d columns" % (path, data.shape[0], data.shape[1]))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds a value that is not finite" % path)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError("%s: time runs backwards" % path)
    return time, {name: data[:, index + 1] for index, name in enumerate(names)}


# edges

def crossings(time, value, level, edge):
    """Times at which `value` crosses `level`, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be rise or fall, not %r" % (edge,))
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("trace too short or of unequal length")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError("time %g s lies outside the trace" % when)
    return float(np.interp(when, time, value))


def logic_level(voltage, vdd):
    """0 or 1 for a voltage near a rail; a voltage between 30 % and 70 % of VDD is an error."""
    if voltage < 0.3 * vdd:
        return 0
    if voltage > 0.7 * vdd:
        return 1
    raise MeasureError("%.3f V is no logic level at VDD = %.2f V" % (voltage, vdd))


def code_at(time, bits, when, vdd):
    """Output code at `when` from the bit traces, LSB first (bits[0] is DOUT0)."""
    code = 0
    for weight, trace in enumerate(bits):
        code += logic_level(value_at(time, trace, when), vdd) << weight
    return code


def ideal_code(vin, vref, bits=6):
    """The code whose interval [c, c+1) x VREF / 2^bits holds vin."""
    full = 2 ** bits
    return int(min(max(math.floor(vin / vref * full), 0), full - 1))


# conversions

def conversions(time, clk, done, vdd, start, stop):
    """(sampling edge, DONE rising) for each CLK falling edge in [start, stop).

    Every sampling edge must be followed by DONE before the next CLK rising edge.
    """
    half = vdd / 2
    falls = [t for t in crossings(time, clk, half, "fall") if start <= t < stop]
    rises = crossings(time, clk, half, "rise")
    dones = crossings(time, done, half, "rise")
    if not falls:
        raise MeasureError("no sampling edge between %g and %g s" % (start, stop))
    pairs = []
    for fall in falls:
        later_rise = rises[rises > fall]
        limit = later_rise[0] if len(later_rise) else time[-1]
        after = dones[(dones > fall) & (dones < limit)]
        if not len(after):
            raise MeasureError("no DONE after the sampling edge at %.4g s" % fall)
        pairs.append((float(fall), float(after[0])))
    return pairs


def worst_latency(pairs):
    if not pairs:
        raise MeasureError("no conversions")
    return max(done - fall for fall, done in pairs)


def last_crossing(time, value, level, start, stop):
    """Last crossing of `level` either way in (start, stop), or None if there is none."""
    times = np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")])
    inside = times[(times > start) & (times < stop)]
    return float(inside.max()) if len(inside) else None


# DR is o3 AND CNV: EN-off pulls o3 low (ENB leads EN by one inverter) and CNV falling clears the
# gate, so a slice's window ends ahead of whichever comes first
CLEAR_LEVEL = 0.9
CLEAR_GUARD = 1e-9


def window_end(time, en, cnv, vdd, fall, level=CLEAR_LEVEL, guard=CLEAR_GUARD):
    """End of a conversion's decision window: the first fall of EN or CNV below level x VDD after
    the sampling edge, whichever comes first, less guard."""
    edges = []
    for trace in (en, cnv):
        falls = crossings(time, trace, level * vdd, "fall")
        falls = falls[falls > fall]
        if len(falls):
            edges.append(float(falls[0]))
    if not edges:
        raise MeasureError("neither EN nor CNV falls after the sampling edge at %.4g s" % fall)
    end = min(edges) - guard
    if not end > fall:
        raise MeasureError("the window after the sampling edge at %.4g s is empty" % fall)
    return end


def slice_decisions(time, decisions, strobes, latches, vdd, fall, end):
    """Each slice's decision in one conversion, whose window runs from the sampling edge to end.

    decisions[k], strobes[k] and latches[k] are slice k's DR, its latch strobe and its latched
    output (DL, which follows the latch while CNV is high). Returns one dict a slice: strobe
    (its rising crossing), last (DR's last crossing in the window, or None), margin (strobe -
    last, None without a crossing), bit (the latch at end) and dr (DR's voltage at end).
    """
    if not decisions or not len(decisions) == len(strobes) == len(latches):
        raise MeasureError("decisions, strobes and latches must pair up")
    half = vdd / 2
    found = []
    for decision, strobe, latch in zip(decisions, strobes, latches):
        rising = crossings(time, strobe, half, "rise")
        rising = rising[(rising > fall) & (rising < end)]
        if not len(rising):
            raise MeasureError("no strobe between the sampling edge at %.4g s and the window's end" % fall)
        edge = float(rising[0])
        last = last_crossing(time, decision, half, fall, end)
        found.append({"strobe": edge, "last": last, "margin": None if last is None else edge - last,
                      "bit": logic_level(value_at(time, latch, end), vdd),
                      "dr": value_at(time, decision, end)})
    return found


def strobe_margin(time, decisions, strobes, vdd, windows):
    """Least time from a slice's last decision crossing to its own strobe, over conversions.

    decisions[k] and strobes[k] are slice k's raw decision and its latch strobe; windows holds
    (sampling edge, end) for each conversion, where end comes before the first edge that clears
    the decision (window_end). The last crossing is sought up to the end, so a decision that moves
    after its strobe gives a negative margin. A slice whose decision doesn't move in a conversion
    sets no bound there. Returns (margin, ripple), where ripple is the latest decision crossing
    after a sampling edge.
    """
    if len(decisions) != len(strobes) or not decisions:
        raise MeasureError("decisions and strobes must pair up")
    if not windows:
        raise MeasureError("no conversions")
    half = vdd / 2
    margin = math.inf
    ripple = 0.0
    for fall, end in windows:
        for decision, strobe in zip(decisions, strobes):
            rising = crossings(time, strobe, half, "rise")
            rising = rising[(rising > fall) & (rising < end)]
            if not len(rising):
                raise MeasureError("no strobe between the sampling edge at %.4g s and the window's end" % fall)
            edge = float(rising[0])
            last = last_crossing(time, decision, half, fall, end)
            if last is not None:
                margin = min(margin, edge - last)
                ripple = max(ripple, last - fall)
    return margin, ripple


# power

def average_power(time, current, volts, start, stop):
    """Mean of volts x current over [start, stop], by the trapezoid rule on the sampled points."""
    if not stop > start:
        raise MeasureError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window lies outside the trace")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = float(np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2)
    return volts * charge / (stop - start)


def whole_periods(time, clk, vdd, start, count):
    """The first `count` whole CLK periods (rising edge to rising edge) starting at or after `start`."""
    rises = crossings(time, clk, vdd / 2, "rise")
    rises = rises[rises >= start]
    if len(rises) < count + 1:
        raise MeasureError("fewer than %d whole clock periods after %g s" % (count, start))
    return float(rises[0]), float(rises[count])


# toggle-point search

def bisect(decide, low, high, tolerance):
    """Toggle point of a monotonic 0/1 decision between low and high, within tolerance.

    decide(low) and decide(high) must differ, else there is no toggle point in the interval.
    """
    if not high > low or not tolerance > 0:
        raise MeasureError("bad bisection interval")
    at_low, at_high = decide(low), decide(high)
    if at_low == at_high:
        raise MeasureError("no toggle between %g and %g" % (low, high))
    while high - low > tolerance:
        middle = (low + high) / 2
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bisect_ahead(decide_all, low, high, tolerance, depth):
    """bisect's toggle point, taking depth halvings a round. Each round decides at once the middle
    and every point that the next depth - 1 halvings could take (2**depth - 1 decisions, by
    decide_all(list of inputs) -> list of 0/1 in the same order), then keeps the halves that bisect
    would keep. The intervals are bisect's, step for step, as long as a decision depends on its
    input alone, whichever worker makes it.
    """
    if not high > low or not tolerance > 0 or depth < 1:
        raise MeasureError("bad bisection interval")
    at_low, at_high = decide_all([low, high])
    if at_low == at_high:
        raise MeasureError("no toggle between %g and %g" % (low, high))
    while high - low > tolerance:
        points, frontier = [], [(low, high)]
        for _ in range(depth):
            wider = []
            for left, right in frontier:
                if right - left > tolerance:
                    middle = (left + right) / 2
                    points.append(middle)
                    wider += [(left, middle), (middle, right)]
            frontier = wider
        decided = dict(zip(points, decide_all(points)))
        if len(decided) != len(points):
            raise MeasureError("a round of the bisection decided %d of %d points" % (len(decided), len(points)))
        for _ in range(depth):
            if not high - low > tolerance:
                break
            middle = (low + high) / 2
            if decided[middle] == at_low:
                low = middle
            else:
                high = middle
    return (low + high) / 2
