"""Block runs that give the converter model its parameters at one corner.

Each function simulates blocks through signoff's header and netlist (the extracted slice where it
is drawn) and returns figures in the names that model.converter.Parameters.from_values takes.
A run that fails raises ParameterError, so the bench ends instead of taking a default.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import cap_ratio as cap_bench  # noqa: E402
from itaso import cap_ratio as cr  # noqa: E402
from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError  # noqa: E402

SLICES = 6
BOLTZMANN = 1.380649e-23
TOGGLE_BRACKET_MV = 2.0
TOGGLE_TOLERANCE_MV = 0.08
FAILED = re.compile(r"error|fatal|singular|timestep too small|aborted|failed", re.I)


class ParameterError(RuntimeError):
    pass


def _start_file(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")


def _ngspice(folder, deck_name, log_name):
    """Run a deck in batch mode in folder; its output, or ParameterError."""
    _start_file(folder)
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise ParameterError("ngspice exited with %d on %s; see %s" % (result.returncode, deck_name, log_name))
    for line in result.stdout.splitlines():
        if FAILED.search(line):
            raise ParameterError("ngspice on %s: %s" % (deck_name, line.strip()))
    return result.stdout


def _value(text, name):
    try:
        return search.read_value(text, name)
    except search.SearchError as error:
        raise ParameterError(str(error))


# ---- group ratios ----

def seeded_header(folder, header, seed):
    """A copy of signoff's header with the kit's mismatch on and the given seed.

    ngspice takes the first seed it reads, so a later .option line can't change it: the copy
    rewrites the header's own lines, and fails if it does not find them.
    """
    with open(header) as handle:
        text = handle.read()
    text, switches = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\d+\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeds = re.subn(r"(?im)^(\.option\b.*\bseed\s*=\s*)\d+", r"\g<1>%d" % seed, text)
    if switches != 1 or seeds != 1:
        raise ParameterError("header %s: found %d mismatch switches and %d seeds, not one each"
                             % (header, switches, seeds))
    path = os.path.join(folder, "header_seed%d.spice" % seed)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def group_ratios(folder, header, netlist, vdd, vref):
    """r_1..r_6 of one slice's network and the worst code boundary they give (mV)."""
    runs = cap_bench.conversions(vref)
    cap_bench.write_deck(folder, header, netlist, vdd, runs)
    text = _ngspice(folder, "cap_ratio.sp", "cap_ratio.log")
    try:
        figures = cap_bench.analyse(text, runs, vref)
    except cr.CapRatioError as error:
        raise ParameterError("group ratios: %s" % error)
    return figures["r"], figures["threshold_err_mv"]


def worst_seed_ratios(folder, header, netlist, vdd, vref, seeds):
    """The ratios of the seed whose worst code boundary is furthest off, with that seed."""
    worst = None
    for seed in seeds:
        r, error_mv = group_ratios(folder, seeded_header(folder, header, seed), netlist, vdd, vref)
        if worst is None or error_mv > worst[2]:
            worst = (r, seed, error_mv)
    if worst is None:
        raise ParameterError("no mismatch seeds")
    return worst


# ---- offsets and strobes, each slice in the converter's sequence ----

def available_ns(edges):
    """Time from each slice's release to its own strobe (ns), from the timing block's edges."""
    times = []
    for k in range(1, SLICES + 1):
        span = edges["stb%d" % k] - edges[slice_deck.release_of(k)]
        if not span > 0:
            raise ParameterError("slice %d's strobe comes %.3g ns after its release" % (k, span))
        times.append(span)
    return times


def slice_offsets(folder, header, netlist, vdd, vref, temp, trims=None):
    """Each slice's offsets in operating conditions (V), its trims and its time to its strobe.

    With trims None each slice first runs the calibration logic's search, else it takes the
    given codes (1 = MSB first). The higher groups wait at VREF and take their bits at their
    strobes: the offset with every higher bit 0 (every group steps to 0) is taken at the tap
    VREF 2^-k, the one with every higher bit 1 (none steps) at VREF (1 - 2^-k). The MSB has no
    higher groups, so its two are one.
    """
    low, high, codes, edges = [], [], [], None
    for k in range(1, SLICES + 1):
        tap = vref * 2.0 ** -k
        bench = None
        try:
            bench = slice_deck.SliceBench(folder, k, header, netlist, vdd, vref, temp, "model")
            if trims is None:
                code = bench.search_trim(tap)
            else:
                code = trims[k - 1]
                bench.set_trim(code)
            bench.set_groups([0] * (k - 1), "vref")
            low_mv = bench.toggle(tap, 0.0, TOGGLE_BRACKET_MV, TOGGLE_TOLERANCE_MV)
            high_mv = low_mv
            if k > 1:
                bench.set_groups([1] * (k - 1), "vref")
                high_mv = bench.toggle(vref - tap, low_mv, TOGGLE_BRACKET_MV, TOGGLE_TOLERANCE_MV)
            edges = bench.edges
        except (search.SearchError, SessionError, MeasureError, ValueError) as error:
            raise ParameterError("slice %d: %s" % (k, error))
        finally:
            if bench is not None:
                bench.close()
        low.append(low_mv * 1e-3)
        high.append(high_mv * 1e-3)
        codes.append(code)
    return low, high, codes, available_ns(edges)


# ---- decision delay ----

def slice_delay_ns(folder, header, netlist):
    """The slice_delay deck's release-to-decision time at half an LSB of overdrive (ns)."""
    with open(os.path.join(ROOT, "benches/slice_delay.sp")) as handle:
        lines = handle.read().splitlines()
    deck = [lines[0], ".include %s" % header, ".include %s" % netlist] + lines[1:]
    with open(os.path.join(folder, "slice_delay.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")
    text = _ngspice(folder, "slice_delay.sp", "slice_delay.log")
    if _value(text, "wrong_decisions") != 0:
        raise ParameterError("the slice decided wrong at half an LSB of overdrive")
    return _value(text, "slice_delay_ns")


# ---- noise, estimates from .noise ----

COMPARATOR_NOISE_DECK = """comparator noise: three stages open loop at their autozero point
.include {header}
.include {bias}

VDD vdd 0 {{vdd}}
VRF vref 0 {{vref}}
XB vref vdd 0 vbn vbp bias
VEN en 0 {{vdd}}
VENB enb 0 0
VAZ az 0 {{vdd}}
VAZB azb 0 0
VLO lo 0 0
VHI hi 0 {{vdd}}

* the slice file brings the comparator and the decision gate, which loads the third stage
.include {slice}

* the input on the top plate through a large capacitor, so top follows vin above a few Hz
VIN vin 0 dc 0 ac 1
CIN vin top 1n
* each autozero loop closed at DC only: the inductors open it above a few Hz
L1 fb1 o1 1e9
L2 fb2 o2 1e9
L3 fb3 o3 1e9
XC top o1 o2 o3 fb1 fb2 fb3 vbn vbp en enb az azb az azb az azb lo hi lo hi vdd 0 comparator
XG dr o3 hi vdd 0 slice_gate

.control
op
ac lin 1 1e5 1e5
let gain = abs(v(o3))
print gain
noise v(o3) vin dec 20 1e5 1e10
setplot noise2
print onoise_total
.endc
.end
"""


def comparator_noise_v(folder, header, vdd, vref):
    """Input-referred rms noise of the schematic comparator chain, an estimate from .noise: its
    output noise from 100 kHz to 10 GHz over its gain at 100 kHz. The autozero, every sample
    period, takes out what is slower than about half the sample rate."""
    deck = COMPARATOR_NOISE_DECK.format(header=header, bias=os.path.join(ROOT, "cells/bias.spice"),
                                        slice=os.path.join(ROOT, "cells/slice.spice"))
    with open(os.path.join(folder, "comparator_noise.sp"), "w") as handle:
        handle.write(deck)
    text = _ngspice(folder, "comparator_noise.sp", "comparator_noise.log")
    gain = _value(text, "gain")
    output = _value(text, "onoise_total")
    if not gain > 1:
        raise ParameterError("comparator gain %.3g at its autozero point" % gain)
    return output / gain, gain


SAMPLER_NOISE_DECK = """sampler noise: the input sampled onto the six slices' bottom plates
.include {header}
.include {netlist}

VDD vdd 0 {{vdd}}
VRF vrefs 0 {{vref}}
RRF vrefs vref 20
XB vref vdd 0 vbn vbp bias
VINS vins 0 dc {vin} ac 1
RIN vins vin 1k

* tracking: SMP on, CNV low, autozero closed, not calibrating
VEN en 0 {{vdd}}
VENB enb 0 0
VAZ az 0 {{vdd}}
VAZB azb 0 0
VSMP smp 0 {{vdd}}
VSMPB smpb 0 0
VCNV cnv 0 0
VCNVB cnvb 0 {{vdd}}
VLO lo 0 0
VHI hi 0 {{vdd}}
* not calibrating, so the sampler's tap switch is open: its ladder side is only held at 0 V
XSAMP vin ltap bus smp lo vdd 0 sampler
RTAP ltap 0 1meg
{slices}

.control
op
noise v(bus) vins dec 20 1e3 1e12
setplot noise2
print onoise_total
.endc
.end
"""


def sampler_ktc_v(folder, header, netlist, vdd, vref):
    """rms noise sampled on BUS with every slice's bottom plates on it (kT/C with the 1 kOhm source)."""
    slices = []
    for k in range(1, SLICES + 1):
        groups = " ".join("hi" if j == k else "lo" for j in range(1, SLICES + 1))
        slices.append("XS%d vdd 0 vref bus en enb az azb az azb az azb smp smpb cnv cnvb lo lo vbn vbp lo\n"
                      "+ %s lo lo lo hi dl%d df%d slice" % (k, groups, k, k))
    deck = SAMPLER_NOISE_DECK.format(header=header, netlist=netlist, vin=0.5 * vref, slices="\n".join(slices))
    with open(os.path.join(folder, "sampler_noise.sp"), "w") as handle:
        handle.write(deck)
    text = _ngspice(folder, "sampler_noise.sp", "sampler_noise.log")
    return _value(text, "onoise_total")


def ktc_capacitance_pf(noise_v, temp):
    """The capacitance whose kT/C gives noise_v at temp (C), for the printout."""
    if not noise_v > 0:
        raise ParameterError("sampled noise %.3g V" % noise_v)
    return BOLTZMANN * (temp + 273.15) / noise_v ** 2 * 1e12


def overdrive_ref_v(vref):
    """Half an LSB: the overdrive at which the slice delay is measured."""
    return vref / 128


def check_finite(values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError("parameter %s is %r" % (name, value))
    return values


# ---- the whole parameter set ----

def parameters(folder, header, netlist, vdd, vref, temp, seeds=None, trims=None, noise=True):
    """The model's parameters at this corner, by name, with the runs' side figures.

    seeds: mismatch seeds for the group ratios, the worst taken (None: the netlist as it is).
    trims: the slices' trim codes (None: each slice's own trim search). noise: False leaves
    both noise sources out, as for a comparison with a transient, whose devices are silent.
    """
    os.makedirs(folder, exist_ok=True)
    _start_file(folder)
    values = {"vref": vref}
    side = {}
    if seeds:
        r, seed, error_mv = worst_seed_ratios(folder, header, netlist, vdd, vref, seeds)
        side["ratio_seed"] = seed
    else:
        r, error_mv = group_ratios(folder, header, netlist, vdd, vref)
    side["ratio_threshold_err_mv"] = error_mv
    values.update({"r%d" % (j + 1): value for j, value in enumerate(r)})

    low, high, codes, avail = slice_offsets(folder, header, netlist, vdd, vref, temp, trims)
    values.update({"off%d_v" % (k + 1): value for k, value in enumerate(low)})
    values.update({"off%d_high_v" % (k + 1): value for k, value in enumerate(high)})
    values.update({"avail%d_ns" % (k + 1): value for k, value in enumerate(avail)})
    side.update({"trim%d" % (k + 1): code for k, code in enumerate(codes)})

    values["delay_ref_ns"] = slice_delay_ns(folder, header, netlist)
    values["overdrive_ref_v"] = overdrive_ref_v(vref)

    if noise:
        values["noise_v"], side["comparator_gain"] = comparator_noise_v(folder, header, vdd, vref)
        values["ktc_v"] = sampler_ktc_v(folder, header, netlist, vdd, vref)
        side["sampled_pf"] = ktc_capacitance_pf(values["ktc_v"], temp)
    else:
        values["noise_v"] = values["ktc_v"] = 0.0
    return check_finite(values), side
