"""Group ratios of one slice's capacitor network, and the thresholds they give (DR-13).

The threshold of slice k is T_k = VREF (sum_{j<k} D_j r_j + r_k), with r_j = C_j / C_array the
ratio of group j (32, 16, 8, 4, 2, 1 units) to the whole array, dummy unit included; ideally
r_j = 2^-j. The bench finds, for each one-group pattern G = e_j, the sampled input at which the
top plate would not move when the conversion starts (its null), and the null of the pattern with
every group at VSS: r_j = (null_j - null_0) / VREF. At a null the top plate returns to the level
it was left at, so the top-plate parasitics, linear or not, take no part in it; the bench reads
the steps within a few mV of the nulls, where they only scale the step.

The bench's deck (write_deck, for the inputs of conversions) and its analysis (analyse) are
here too, for the cap_ratio bench and the model's block runs alike. Every function raises
CapRatioError when its input can't give a figure, so the bench fails instead of printing a default.
"""

import math
import os
import re

GROUPS = 6
CODES = 2 ** GROUPS

# a top-plate gain C_array / (C_array + C_p) outside this range is no working network
GAIN_MIN = 0.3
GAIN_MAX = 1.0


class CapRatioError(RuntimeError):
    pass


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CapRatioError("%s is not a number: %r" % (what, value))
    if not math.isfinite(number):
        raise CapRatioError("%s is not finite: %r" % (what, value))
    return number


def read_values(text, names):
    """The values printed as `name = number` in text for each of names, as a dict.

    Each name must be printed exactly once (ngspice's meas prints `name = value`, maybe with
    `at= ...` after it); a missing, repeated or non-numeric value raises CapRatioError.
    """
    values = {}
    for name in names:
        pattern = re.compile(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(text)
        if not found:
            raise CapRatioError("no value printed for %s" % name)
        if len(found) > 1:
            raise CapRatioError("%s printed %d times" % (name, len(found)))
        values[name] = _finite(found[0], name)
    return values


def top_gain(vin_a, step_a, vin_b, step_b):
    """The top plate's gain C_array / (C_array + C_p) from two conversions of one pattern.

    step is the top plate's move at the start of the conversion (after less before) for the
    sampled input vin. A higher input leaves the top plate lower, so the step must fall with
    the input, at a gain within GAIN_MIN..GAIN_MAX; else the network did not work and
    CapRatioError is raised.
    """
    vin_a, step_a = _finite(vin_a, "input a"), _finite(step_a, "step a")
    vin_b, step_b = _finite(vin_b, "input b"), _finite(step_b, "step b")
    if vin_a == vin_b:
        raise CapRatioError("both conversions at the same input %g" % vin_a)
    gain = -(step_b - step_a) / (vin_b - vin_a)
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise CapRatioError("top-plate gain %.4g is outside %g..%g (inputs %g, %g; steps %g, %g)"
                            % (gain, GAIN_MIN, GAIN_MAX, vin_a, vin_b, step_a, step_b))
    return gain


def null_from_step(vin, step, gain):
    """The input at which the top-plate step would be zero, from one conversion and the gain."""
    gain = _finite(gain, "gain")
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise CapRatioError("top-plate gain %.4g is outside %g..%g" % (gain, GAIN_MIN, GAIN_MAX))
    return _finite(vin, "input") + _finite(step, "step") / gain


def null_input(vin_a, step_a, vin_b, step_b):
    """The input at which the top-plate step is zero, by the line through two conversions."""
    return null_from_step(vin_a, step_a, top_gain(vin_a, step_a, vin_b, step_b))


def ratios(nulls, vref):
    """r_1..r_6 from the nulls of the all-VSS pattern and of the six one-group patterns.

    nulls is [null_0, null_1, ..., null_6] in volts; subtracting null_0 takes out any offset
    that all patterns share (charge injection, drift of the floating top plate).
    """
    vref = _finite(vref, "VREF")
    if not vref > 0:
        raise CapRatioError("VREF must be positive, not %g" % vref)
    if len(nulls) != GROUPS + 1:
        raise CapRatioError("need %d nulls, got %d" % (GROUPS + 1, len(nulls)))
    values = [_finite(value, "null %d" % index) for index, value in enumerate(nulls)]
    return [(value - values[0]) / vref for value in values[1:]]


def _checked(r):
    if len(r) != GROUPS:
        raise CapRatioError("need %d ratios, got %d" % (GROUPS, len(r)))
    values = [_finite(value, "r%d" % (index + 1)) for index, value in enumerate(r)]
    if any(value <= 0 for value in values):
        raise CapRatioError("a group ratio is not positive: %r" % (values,))
    return values


def ratio_err_pct(r):
    """Worst |r_j / 2^-j - 1| over the six groups, in percent."""
    values = _checked(r)
    return 100.0 * max(abs(value * 2 ** (index + 1) - 1.0) for index, value in enumerate(values))


def mid_shift_mv(r, vref):
    """Mid-scale threshold error VREF (r_1 - 1/2), signed, in mV."""
    values = _checked(r)
    return 1e3 * _finite(vref, "VREF") * (values[0] - 0.5)


def thresholds(r, vref):
    """The 63 code boundaries of a network with ratios r, in volts: T(c) = VREF sum_j b_j(c) r_j.

    Boundary c (1..63) is decided by the slice of c's lowest set bit with the higher bits
    D_j = b_j(c), b_1 being the MSB, so T(c) = VREF (sum_{j<k} b_j r_j + r_k) = VREF sum_j b_j r_j.
    """
    values = _checked(r)
    vref = _finite(vref, "VREF")
    result = []
    for code in range(1, CODES):
        bits = [(code >> (GROUPS - 1 - index)) & 1 for index in range(GROUPS)]
        result.append(vref * sum(bit * value for bit, value in zip(bits, values)))
    return result


def threshold_err_mv(r, vref):
    """Worst |T(c) - VREF c / 64| over the 63 code boundaries, in mV."""
    vref = _finite(vref, "VREF")
    return 1e3 * max(abs(level - vref * code / CODES)
                     for code, level in enumerate(thresholds(r, vref), start=1))


# ---- the bench's deck and its analysis ----

# the two inputs of the all-VSS pattern: 0 V less and plus this much (V)
SPREAD_V = 2e-3
# one conversion (ns): sample and autozero from 0, AZ opens, SMP falls, CNV rises and falls
CYCLE = 45.0
T_G = 1.0
T_AZ = 10.0
T_SMP = 13.0
T_CNV = 15.0
T_BEFORE = 14.5
T_SETTLE = 32.0
T_AFTER = 40.0
T_CNV_END = 42.0
EDGE = 0.3
# the top plate may still move this much between the two late reads (V)
SETTLE_MAX_V = 20e-6

DECK = """cap_ratio: group ratios of one slice's network, nulls of seven patterns
.include {header}
.include {netlist}

VDD vdd 0 {{vdd}}
VRF vref 0 {{vref}}
VIN bus 0 pwl({vin})

* comparator off and unbiased, never held; trim code 8; not calibrating
VEN en 0 0
VENB enb 0 {{vdd}}
VBN vbn 0 0
VBP vbp 0 {{vdd}}
VREL rel 0 {{vdd}}
VSTB stbk 0 0
VCAL cal 0 0
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 {{vdd}}

VA1 az1 0 pwl({az})
VA1B az1b 0 pwl({azb})
VA2 az2 0 pwl({az})
VA2B az2b 0 pwl({azb})
VA3 az3 0 pwl({az})
VA3B az3b 0 pwl({azb})
VS smp 0 pwl({smp})
VSB smpb 0 pwl({smpb})
VC cnv 0 pwl({cnv})
VCB cnvb 0 pwl({cnvb})
{groups}
XS vdd 0 vref bus en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb stbk rel vbn vbp cal
+ g1 g2 g3 g4 g5 g6 t0 t1 t2 t3 dl df slice
CDL dl 0 20f
CDF df 0 30f

* gear: the trapezoidal rule rings on the floating top plate
.option method=gear
.save v(xs.top)
.control
tran 1n {stop}n
{meas}
.endc
.end
"""


def conversions(vref):
    """(pattern, input in V) of each conversion.

    Pattern 0, every group at VSS, converts SPREAD_V either side of 0 V, which gives its null
    and the top plate's gain; pattern j, G_j alone, converts its ideal null VREF 2^-j, and its
    top-plate step over that gain gives its own null.
    """
    runs = [(0, -SPREAD_V), (0, SPREAD_V)]
    for pattern in range(1, GROUPS + 1):
        runs.append((pattern, vref * 2.0 ** -pattern))
    return runs


def pwl(points):
    return " ".join("%.6gn %.9g" % (t, v) for t, v in points)


def pulse(high_from, high_to, level, cycles, invert=False):
    """A level high from high_from to high_to (ns) in every cycle, as PWL points; inverted if asked."""
    lo, hi = (level, 0.0) if invert else (0.0, level)
    points = [(0.0, lo)]
    for index in range(cycles):
        start = index * CYCLE
        points += [(start + high_from, lo), (start + high_from + EDGE, hi),
                   (start + high_to, hi), (start + high_to + EDGE, lo)]
    return pwl(points)


def write_deck(folder, header, netlist, vdd, runs):
    """Write cap_ratio.sp in folder, one conversion a run; its path."""
    cycles = len(runs)
    stop = cycles * CYCLE
    # the input: set at each cycle's start while the plates track BUS
    vin = [(0.0, runs[0][1])]
    for index, (_, level) in enumerate(runs):
        start = index * CYCLE
        if index:
            vin += [(start, runs[index - 1][1]), (start + EDGE, level)]
    vin.append((stop, runs[-1][1]))
    # the group inputs: set at T_G in each cycle, while CNV is low and they select nothing
    groups = []
    for group in range(1, GROUPS + 1):
        points = [(0.0, vdd if runs[0][0] == group else 0.0)]
        for index in range(1, cycles):
            before = vdd if runs[index - 1][0] == group else 0.0
            after = vdd if runs[index][0] == group else 0.0
            start = index * CYCLE
            points += [(start + T_G, before), (start + T_G + EDGE, after)]
        points.append((stop, vdd if runs[-1][0] == group else 0.0))
        groups.append("VG%d g%d 0 pwl(%s)" % (group, group, pwl(points)))
    # AZ high from the cycle's start to T_AZ: a pulse low from T_AZ to the cycle's end
    az_low = (T_AZ, CYCLE - EDGE)
    meas = []
    for index in range(cycles):
        start = index * CYCLE
        for name, when in (("vb", T_BEFORE), ("vs", T_SETTLE), ("va", T_AFTER)):
            meas.append("meas tran %s%d find v(xs.top) at=%.6gn" % (name, index, start + when))
    fields = {
        "header": header, "netlist": netlist, "stop": "%g" % stop,
        "vin": pwl(vin),
        "az": pulse(az_low[0], az_low[1], vdd, cycles, invert=True),
        "azb": pulse(az_low[0], az_low[1], vdd, cycles),
        "smp": pulse(T_SMP, CYCLE - EDGE, vdd, cycles, invert=True),
        "smpb": pulse(T_SMP, CYCLE - EDGE, vdd, cycles),
        "cnv": pulse(T_CNV, T_CNV_END, vdd, cycles),
        "cnvb": pulse(T_CNV, T_CNV_END, vdd, cycles, invert=True),
        "groups": "\n".join(groups),
        "meas": "\n".join(meas),
    }
    deck = os.path.join(folder, "cap_ratio.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(**fields))
    return deck


def analyse(text, runs, vref):
    """The figures from the printed top-plate reads of every conversion."""
    names = ["%s%d" % (kind, index) for index in range(len(runs)) for kind in ("vb", "vs", "va")]
    values = read_values(text, names)
    settle = max(abs(values["va%d" % index] - values["vs%d" % index]) for index in range(len(runs)))
    if settle > SETTLE_MAX_V:
        raise CapRatioError("top plate still moving by %.3g uV after CNV" % (settle * 1e6))
    steps = [values["va%d" % index] - values["vb%d" % index] for index in range(len(runs))]
    null0 = null_input(runs[0][1], steps[0], runs[1][1], steps[1])
    gain = top_gain(runs[0][1], steps[0], runs[1][1], steps[1])
    nulls = [null0] + [null_from_step(vin, step, gain) for (_, vin), step in zip(runs[2:], steps[2:])]
    r = ratios(nulls, vref)
    return {"r": r, "nulls": nulls, "gain": gain, "settle": settle,
            "ratio_err_pct": ratio_err_pct(r), "mid_shift_mv": mid_shift_mv(r, vref),
            "threshold_err_mv": threshold_err_mv(r, vref)}
