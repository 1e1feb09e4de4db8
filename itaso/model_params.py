"""Block runs that give the converter model its parameters at one corner.

Each function simulates blocks through signoff's header and netlist (the extracted slice where it
is drawn) and returns figures in the names that model.converter.Parameters.from_values takes.
The block runs are independent, so parameters() runs them side by side in worker processes, each
in its own subfolder, and gathers their results in a fixed order. A run that fails raises
ParameterError, so the bench ends instead of taking a default.
"""

import concurrent.futures
import math
import multiprocessing
import os
import re
import subprocess

from itaso import cap_ratio as cr
from itaso import offset_search as search
from itaso import slice_deck
from itaso.measure import MeasureError
from itaso.session import SessionError, ngspice_environment

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SLICES = 6
BOLTZMANN = 1.380649e-23
# block runs at once, each one single-threaded ngspice process
MAX_WORKERS = 4
TOGGLE_BRACKET_MV = 2.0
TOGGLE_TOLERANCE_MV = 0.08
FAILED = re.compile(r"error|fatal|singular|timestep too small|aborted|failed", re.I)


class ParameterError(RuntimeError):
    pass


def _start_file(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")


def _run_folder(folder):
    """A block run's own folder, with ngspice's start file."""
    os.makedirs(folder, exist_ok=True)
    _start_file(folder)
    return folder


def _ngspice(folder, deck_name, log_name):
    """Run a deck in batch mode in folder; its output, or ParameterError."""
    _start_file(folder)
    try:
        environment = ngspice_environment()
    except SessionError as error:
        raise ParameterError(str(error))
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=environment)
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


def group_ratios(folder, header, netlist, vdd, vref, seed=None):
    """r_1..r_6 of one slice's network and the worst code boundary they give (mV), with the
    kit's mismatch at the given seed (None: the netlist as it is)."""
    _run_folder(folder)
    if seed is not None:
        header = seeded_header(folder, header, seed)
    runs = cr.conversions(vref)
    cr.write_deck(folder, header, netlist, vdd, runs)
    text = _ngspice(folder, "cap_ratio.sp", "cap_ratio.log")
    try:
        figures = cr.analyse(text, runs, vref)
    except cr.CapRatioError as error:
        raise ParameterError("group ratios: %s" % error)
    return figures["r"], figures["threshold_err_mv"]


def worst_seed(seeds, results):
    """(r, seed, error_mv) of the seed whose worst code boundary is furthest off, from each
    seed's (r, error_mv); the first such seed on a tie."""
    seeds, results = list(seeds), list(results)
    if not seeds or len(seeds) != len(results):
        raise ParameterError("%d mismatch seeds and %d results" % (len(seeds), len(results)))
    worst = None
    for seed, (r, error_mv) in zip(seeds, results):
        if not math.isfinite(error_mv):
            raise ParameterError("seed %s: code-boundary error %r" % (seed, error_mv))
        if worst is None or error_mv > worst[2]:
            worst = (r, seed, error_mv)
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


def toggle_conditions(k, vref):
    """The higher bits D_1..D_(k-1) and the tap (V) of slice k's two toggle points.

    The first is read with D_(k-1) = 0 and every other higher bit 1, at the tap
    VREF (sum_{j<k-1} 2^-j + 2^-k); the second with every higher bit 1, at VREF (1 - 2^-k).
    The MSB has no higher bits and one toggle point, at VREF/2.
    """
    if not 1 <= k <= SLICES:
        raise ParameterError("slice %r is not 1..%d" % (k, SLICES))
    if k == 1:
        return [([], vref / 2)]
    low = ([1] * (k - 2) + [0], vref * (sum(2.0 ** -j for j in range(1, k - 1)) + 2.0 ** -k))
    high = ([1] * (k - 1), vref * (1 - 2.0 ** -k))
    return [low, high]


def slice_offset(folder, k, header, netlist, vdd, vref, temp, trim=None):
    """Slice k's toggle points in the converter's sequence (V), read at its own strobe, its trim
    code and the timing block's edges.

    With trim None the slice first runs the calibration logic's search, else it takes the given
    code. The higher groups wait at VREF and take their bits at their strobes. Returns
    (off, off_high, code, edges): off with D_(k-1) = 0 and the other higher bits 1, off_high
    with every higher bit 1 (toggle_conditions); the MSB's two are its one toggle point.
    """
    _run_folder(folder)
    bench = None
    try:
        bench = slice_deck.SliceBench(folder, k, header, netlist, vdd, vref, temp, "model")
        if trim is None:
            code = bench.search_trim(vref * 2.0 ** -k)
        else:
            code = trim
            bench.set_trim(code)
        toggles_mv, guess_mv = [], 0.0
        for bits, tap in toggle_conditions(k, vref):
            bench.set_groups(bits, "vref")
            guess_mv = bench.toggle(tap, guess_mv, TOGGLE_BRACKET_MV, TOGGLE_TOLERANCE_MV)
            toggles_mv.append(guess_mv)
        edges = bench.edges
    except (search.SearchError, SessionError, MeasureError, ValueError) as error:
        raise ParameterError("slice %d: %s" % (k, error))
    finally:
        if bench is not None:
            bench.close()
    return toggles_mv[0] * 1e-3, toggles_mv[-1] * 1e-3, code, edges


def offset_values(off, off_high):
    """The model's offset parameters from each slice's two toggle points (V, MSB first); the
    MSB's two must be its one."""
    if len(off) != SLICES or len(off_high) != SLICES:
        raise ParameterError("%d and %d toggle points, not %d each" % (len(off), len(off_high), SLICES))
    if off[0] != off_high[0]:
        raise ParameterError("the MSB has two toggle points, %r and %r" % (off[0], off_high[0]))
    values = {"off%d_v" % k: value for k, value in enumerate(off, 1)}
    values.update({"off%d_high_v" % k: value for k, value in enumerate(off_high, 1) if k > 1})
    return values


# ---- the network's ratio error, counted once ----

def checked_ratios(r, what):
    """A network's six group ratios as floats; ParameterError if one is missing, not a finite
    number or not positive. what names the network in the message."""
    if r is None:
        raise ParameterError("no %s group ratios" % what)
    values = list(r)
    if len(values) != SLICES:
        raise ParameterError("%d %s group ratios, not %d" % (len(values), what, SLICES))
    for j, value in enumerate(values, 1):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not value > 0:
            raise ParameterError("%s group ratio r%d is %r" % (what, j, value))
    return [float(value) for value in values]


def group_levels(k, bits):
    """G_1..G_6 of slice k's groups at a condition: the higher bits D_1..D_(k-1), 1 at j = k, 0 below."""
    if len(bits) != k - 1:
        raise ParameterError("slice %d has %d higher bits, not %d" % (k, k - 1, len(bits)))
    return [1 if bit else 0 for bit in bits] + [1] + [0] * (SLICES - k)


def network_error_v(r, k, bits, tap, vref):
    """A network's threshold error at one of slice k's conditions (V): VREF sum_j G_j r_j less
    the ideal tap, G the groups' levels there (group_levels)."""
    return vref * sum(level * r_j for level, r_j in zip(group_levels(k, bits), r)) - tap


def ratio_corrections(k, vref, r_nom, r_used, searched):
    """What to take from each of slice k's toggle points (V), in toggle_conditions' order.

    The toggles are read on the nominal network, so each holds that network's threshold error
    at its own condition: the first term, network_error_v with r_nom, takes it out, and the
    model's VREF sum_j G_j r_j with the ratios in use (r_used) puts the network's error back
    once.

    Second term, VREF (r_used_k - r_nom_k), only when the trim is searched (searched): the trim
    search runs on the slice's own network, with CAL high the sampler on the ladder tap VREF 2^-k,
    the slice's own group at VREF and every higher group at VSS (DF is held at VSS while
    calibrating), so it sets the trim where the comparator toggles at that tap, whatever r_k is:
    on a network with r_used it takes out VREF (r_used_k - 2^-k), not the nominal
    VREF (r_nom_k - 2^-k) that the measured toggles' trim took out. The MSB, whose one condition
    is its calibration condition, then carries none of its own network's r1 error; a lower slice
    carries the error of the groups above it that are at 1, and none of its own group's. Not
    modelled: the trim's rounding to its step (the seed's network may land on the next code) and
    the ends of its range. With given trim codes (searched False) the codes stay as found on
    the nominal network, so the slice keeps VREF (r_used_k - r_nom_k).
    """
    r_nom = checked_ratios(r_nom, "nominal")
    r_used = checked_ratios(r_used, "model's")
    credit = vref * (r_used[k - 1] - r_nom[k - 1]) if searched else 0.0
    return [network_error_v(r_nom, k, bits, tap, vref) + credit for bits, tap in toggle_conditions(k, vref)]


def counted_once(toggles, vref, r_nom, r_used, searched):
    """The offsets (off, off_high, V, MSB first) from each slice's two toggle points as measured,
    (off, off_high) by slice as slice_offset gives them, with the ratio error counted once
    (ratio_corrections), and the corrections taken (V), in the same form."""
    if len(toggles) != SLICES:
        raise ParameterError("%d slices' toggle points, not %d" % (len(toggles), SLICES))
    off, off_high, corrections = [], [], []
    for k, (low, high) in enumerate(toggles, 1):
        correction = ratio_corrections(k, vref, r_nom, r_used, searched)
        # the subtraction: each toggle less the nominal network's threshold error at its own
        # condition, and, with the trims searched, less VREF (r_used_k - r_nom_k), the change of
        # the own group's error that the trim search takes out on the network in use. For the
        # MSB the two add up to VREF (r_used_1 - 1/2): its threshold is its toggle as measured
        # and carries none of the network's r1 error, as its trim search, on its own network at
        # VREF/2, takes it out. Its one toggle point and one correction serve for both offsets.
        off.append(low - correction[0])
        off_high.append(high - correction[-1])
        corrections.append((correction[0], correction[-1]))
    return off, off_high, corrections


# ---- decision delay ----

def slice_delay_ns(folder, header, netlist):
    """The slice_delay deck's release-to-decision time at half an LSB of overdrive (ns)."""
    _run_folder(folder)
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
    _run_folder(folder)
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
    _run_folder(folder)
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


def check_finite(values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError("parameter %s is %r" % (name, value))
    return values


# ---- block runs side by side ----

def worker_count():
    """Workers for the block runs: MAX_WORKERS, or fewer if the process may use fewer cores."""
    return max(1, min(MAX_WORKERS, len(os.sched_getaffinity(0))))


def run_jobs(jobs, workers):
    """Run each job, (function, args), in a pool of at most workers processes; their results in
    the jobs' order, whichever ends first.

    At the first failure the jobs still waiting are cancelled; once the running ones have ended
    the failure of the earliest job in the list is raised (a worker that died as ParameterError).
    """
    if not jobs:
        return []
    # fork: the workers start from the caller's state and do not import its main module again
    context = multiprocessing.get_context("fork")
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, min(workers, len(jobs))),
                                                mp_context=context) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
    results = []
    for index, future in enumerate(futures):
        if future.cancelled():
            raise ParameterError("block run %d did not start after an earlier failure" % index)
        error = future.exception()
        if isinstance(error, concurrent.futures.BrokenExecutor):
            raise ParameterError("a block run's worker process ended: %s" % error)
        if error is not None:
            raise error
        results.append(future.result())
    return results


# ---- the whole parameter set ----

def parameters(folder, header, netlist, vdd, vref, temp, seeds=None, trims=None, noise=True):
    """The model's parameters at this corner, by name, with the runs' side figures.

    seeds: mismatch seeds for the group ratios, the worst taken (None: the netlist as it is).
    trims: the slices' trim codes (None: each slice's own trim search). noise: False leaves
    both noise sources out, as for a comparison with a transient, whose devices are silent.
    Each block run has its own subfolder of folder.

    The toggle points are read on the nominal network (the netlist as it is), so one unseeded
    group-ratio run, r_nom, always goes with them: each offset is its toggle point less the
    nominal network's threshold error at that toggle's own condition, and, with the trims
    searched, less the change of the slice's own group error from the nominal network to the one
    in use, which its trim search takes out (ratio_corrections). The offsets then hold the
    trimmed comparator's own error, the ratios the network's, each once; with seeds None the
    model's thresholds at the toggles' conditions are the toggle points as measured.
    """
    os.makedirs(folder, exist_ok=True)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    if trims is not None and len(trims) != SLICES:
        raise ParameterError("%d trim codes, not %d" % (len(trims), SLICES))
    seeds = list(seeds) if seeds else []
    if None in seeds:
        raise ParameterError("a mismatch seed is None")

    # by name, the slices' runs first as they are the longest; the nominal network's ratios
    # always, the seeds' after them
    jobs = {("slice", k): (slice_offset, (os.path.join(folder, "slice%d" % k), k, header, netlist, vdd, vref,
                                          temp, None if trims is None else trims[k - 1]))
            for k in range(1, SLICES + 1)}
    jobs["delay"] = (slice_delay_ns, (os.path.join(folder, "slice_delay"), header, netlist))
    if noise:
        jobs["comparator"] = (comparator_noise_v, (os.path.join(folder, "comparator_noise"), header, vdd, vref))
        jobs["sampler"] = (sampler_ktc_v, (os.path.join(folder, "sampler_noise"), header, netlist, vdd, vref))
    for seed in [None] + seeds:
        name = "ratio" if seed is None else "ratio_seed%d" % seed
        jobs[("ratio", seed)] = (group_ratios, (os.path.join(folder, name), header, netlist, vdd, vref, seed))
    workers = worker_count()
    results = dict(zip(jobs, run_jobs(list(jobs.values()), workers)))
    offsets = [results[("slice", k)] for k in range(1, SLICES + 1)]

    values = {"vref": vref}
    side = {}
    r_nom, nominal_error_mv = results[("ratio", None)]
    r_nom = checked_ratios(r_nom, "nominal")
    if seeds:
        r, seed, error_mv = worst_seed(seeds, [results[("ratio", seed)] for seed in seeds])
        side["ratio_seed"] = seed
    else:
        r, error_mv = r_nom, nominal_error_mv
    side["ratio_threshold_err_mv"] = error_mv
    side["ratio_nominal_threshold_err_mv"] = nominal_error_mv
    values.update({"r%d" % (j + 1): value for j, value in enumerate(r)})

    toggles = [(off, high) for off, high, _, _ in offsets]
    off, off_high, corrections = counted_once(toggles, vref, r_nom, r, searched=trims is None)
    values.update(offset_values(off, off_high))
    for k, ((low, high), (taken, taken_high)) in enumerate(zip(toggles, corrections), 1):
        side["toggle%d_mv" % k] = 1e3 * low
        side["ratio_corr%d_mv" % k] = 1e3 * taken
        if k > 1:
            side["toggle%d_high_mv" % k] = 1e3 * high
            side["ratio_corr%d_high_mv" % k] = 1e3 * taken_high
    # every slice's run measures the same timing block; the LSB's edges are taken
    values.update({"avail%d_ns" % k: value for k, value in enumerate(available_ns(offsets[-1][3]), 1)})
    side.update({"trim%d" % k: code for k, (_, _, code, _) in enumerate(offsets, 1)})

    values["delay_ref_ns"] = results["delay"]

    if noise:
        values["noise_v"], side["comparator_gain"] = results["comparator"]
        values["ktc_v"] = results["sampler"]
        side["sampled_pf"] = ktc_capacitance_pf(values["ktc_v"], temp)
    else:
        values["noise_v"] = values["ktc_v"] = 0.0
    side["workers"] = workers
    return check_finite(values), side
