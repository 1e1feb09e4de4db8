"""Group ratios of one slice's capacitor network, and the thresholds they give (DR-13).

The threshold of slice k is T_k = VREF (sum_{j<k} D_j r_j + r_k), with r_j = C_j / C_array the
ratio of group j (32, 16, 8, 4, 2, 1 units) to the whole array, dummy unit included; ideally
r_j = 2^-j. The bench finds, for each one-group pattern G = e_j, the sampled input at which the
top plate would not move when the conversion starts (its null), and the null of the pattern with
every group at VSS: r_j = (null_j - null_0) / VREF. At a null the top plate returns to the level
it was left at, so the top-plate parasitics, linear or not, take no part in it; the bench reads
the steps within a few mV of the nulls, where they only scale the step.

Every function raises CapRatioError when its input can't give a figure, so the bench fails
instead of printing a default.
"""

import math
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
