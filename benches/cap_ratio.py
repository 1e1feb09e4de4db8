#!/usr/bin/env python3
"""Group ratios of one slice's capacitor network on transistors, with unit mismatch (DR-13).

One slice, driven at its ports alone, converts eight sampled inputs in one transient: two inputs
either side of 0 V for the pattern with every group at VSS, and the ideal null VREF 2^-j for each
one-group pattern G = e_j. Each conversion resets the top plate (AZ1 closed onto the first
stage's output, which EN low holds at VSS), samples the input on every bottom plate (CNV low,
BUS), opens AZ1..AZ3 and starts the conversion (CNV high), where the group inputs set each bottom
plate to VREF or VSS. The top plate's step at CNV, read on
v(xs.top), is C_array (null - vin) / (C_array + C_p); the line through the two steps of pattern 0
gives its null and that gain, each other step over the gain gives its pattern's null, and
r_j = (null_j - null_0) / VREF (itaso/cap_ratio.py).

The comparator is off (EN low, no bias), so that the top plate sees no gain and settles to a
level set by the network's charge alone; REL is high, so the hold never engages; trim code 8.
At a null the top plate ends where it was left, so its parasitics drop out of the ratios.
"""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import cap_ratio as cr  # noqa: E402
from itaso.session import signoff_environment  # noqa: E402

GROUPS = cr.GROUPS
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
# lines of ngspice's output that void the run (a failed meas among them)
FAILED = re.compile(r"error|fatal|singular|timestep too small|aborted|failed", re.I)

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
    values = cr.read_values(text, names)
    settle = max(abs(values["va%d" % index] - values["vs%d" % index]) for index in range(len(runs)))
    if settle > SETTLE_MAX_V:
        raise cr.CapRatioError("top plate still moving by %.3g uV after CNV" % (settle * 1e6))
    steps = [values["va%d" % index] - values["vb%d" % index] for index in range(len(runs))]
    null0 = cr.null_input(runs[0][1], steps[0], runs[1][1], steps[1])
    gain = cr.top_gain(runs[0][1], steps[0], runs[1][1], steps[1])
    nulls = [null0] + [cr.null_from_step(vin, step, gain) for (_, vin), step in zip(runs[2:], steps[2:])]
    r = cr.ratios(nulls, vref)
    return {"r": r, "nulls": nulls, "gain": gain, "settle": settle,
            "ratio_err_pct": cr.ratio_err_pct(r), "mid_shift_mv": cr.mid_shift_mv(r, vref),
            "threshold_err_mv": cr.threshold_err_mv(r, vref)}


def main():
    folder, header, netlist, vdd, _, vref = signoff_environment("cap_ratio")
    start = time.time()
    runs = conversions(vref)
    deck = write_deck(folder, header, netlist, vdd, runs)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        sys.exit("cap_ratio: ngspice exited with %d; see ngspice.log" % result.returncode)
    for line in result.stdout.splitlines():
        if FAILED.search(line):
            sys.exit("cap_ratio: ngspice: %s" % line.strip())
    try:
        figures = analyse(result.stdout, runs, vref)
    except cr.CapRatioError as error:
        sys.exit("cap_ratio: %s" % error)
    r = figures["r"]
    for index, value in enumerate(r, start=1):
        print("r%d = %.7f" % (index, value))
    print("ratio_err_pct = %.4f" % figures["ratio_err_pct"])
    print("mid_shift_mv = %.4f" % figures["mid_shift_mv"])
    print("threshold_err_mv = %.4f" % figures["threshold_err_mv"])
    print("null0_mv = %.4f" % (1e3 * figures["nulls"][0]))
    print("top_gain = %.5f" % figures["gain"])
    print("settle_uv = %.3f" % (1e6 * figures["settle"]))
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
