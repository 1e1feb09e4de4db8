#!/usr/bin/env python3
"""Each slice's decision against its last higher group stepping just before its release.

In the converter slice k is held from CNV until the slice above latches; that slice's group then
steps from VREF to its bit about 0.4 ns after the release. Calibration sees the groups static.
For k = 2..6, every higher bit 0, the bench finds the toggle point near the slice's tap VREF/2^k
with the groups parked at VREF and stepped at their strobes against the groups static at VSS
from the sampling edge, and the decision time at half an LSB under and over the tap both ways.
Every slice, the MSB too, also gives its static toggle with its own strobe 30 ns later: a slice
still resolving at its strobe moves it. Each slice runs its own trim search first, in a worker
of its own. The wiring capacitance of O1 and in2 is printed from the extracted slice, in all and
to HOLD and HOLDB.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import model_params, parasitics, release_figures  # noqa: E402
from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError, signoff_environment  # noqa: E402

TOLERANCE_MV = 0.05
BRACKET_MV = 1.0
LATE_NS = 30.0
WORKERS = 3
# O1 and in2 as the extraction names them
WIRED = (("o1", "o1"), ("in2", "xcomp_in2"))


def one_slice(folder, k, header, netlist, vdd, vref, temp):
    model_params._run_folder(folder)
    tap = vref * 2.0 ** -k
    half = vref / 128
    found = {}
    wrong = {"latched": 0, "unsettled": 0}
    bench = None
    try:
        bench = slice_deck.SliceBench(folder, k, header, netlist, vdd, vref, temp, "release")
        code = bench.search_trim(tap)
        bits = [0] * (k - 1)
        bench.set_groups(bits, "bit")
        found["static"] = bench.toggle(tap, 0.0, BRACKET_MV, TOLERANCE_MV)
        if k > 1:
            found["time_static"] = timed_pair(bench, tap, half, wrong)
            bench.set_groups(bits, "vref")
            found["stepped"] = bench.toggle(tap, found["static"], BRACKET_MV, TOLERANCE_MV)
            found["time_stepped"] = timed_pair(bench, tap, half, wrong)
            bench.set_groups(bits, "bit")
        bench.set_strobe_delay(LATE_NS)
        found["late"] = bench.toggle(tap, found["static"], BRACKET_MV, TOLERANCE_MV)
        runs = bench.runs
    except (search.SearchError, SessionError, MeasureError, ValueError) as error:
        raise model_params.ParameterError("slice %d: %s" % (k, error))
    finally:
        if bench is not None:
            bench.close()
    return code, found, runs, wrong


def timed_pair(bench, tap, half, wrong):
    """Decision times (ns) half an LSB under and over the tap. wrong counts the decisions latched
    on the wrong side and those still on it at the end of the timed span (whose time is the span)."""
    times = []
    for vin, want in ((tap - half, False), (tap + half, True)):
        bit, when, settled = bench.decide(vin, want=want)
        wrong["latched"] += bit != want
        wrong["unsettled"] += not settled
        times.append(when)
    return times


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("release")
    jobs = [(one_slice, (os.path.join(folder, "slice%d" % k), k, header, netlist, vdd, vref, temp))
            for k in range(1, slice_deck.SLICES + 1)]
    try:
        results = model_params.run_jobs(jobs, min(WORKERS, model_params.worker_count()))
        per_slice = [release_figures.slice_figures(k, found) for k, (_, found, _, _) in enumerate(results, 1)]
        figures = release_figures.combine(per_slice)
    except (model_params.ParameterError, MeasureError) as error:
        sys.exit("release: %s" % error)
    for k, (code, found, runs, wrong) in enumerate(results, 1):
        print("trim_%d = %d" % (k, code))
        if k > 1:
            print("latched_wrong_%d = %d" % (k, wrong["latched"]))
            print("unsettled_%d = %d" % (k, wrong["unsettled"]))
        for name in ("static", "stepped", "late"):
            if name in found:
                print("toggle_%s_%d_mv = %.4f" % (name, k, found[name]))
        print("conversions_%d = %d" % (k, runs))
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))
    print_wiring(netlist)


def print_wiring(path):
    """Wiring capacitance of O1 and in2, when the slice is the extracted one."""
    with open(path) as handle:
        text = handle.read()
    for name, net in WIRED:
        try:
            total, share = parasitics.wiring(text, net)
        except MeasureError as error:
            if "not an extracted netlist" in str(error) or ("no net" in str(error) and "Cw" not in text):
                print("note: the slice is its schematic here, so no wiring capacitance is printed")
                return
            sys.exit("release: %s" % error)
        print("%s_wire_ff = %.2f" % (name, total * 1e15))
        print("%s_hold_ff = %.2f" % (name, (share.get("hold", 0.0)) * 1e15))
        print("%s_holdb_ff = %.2f" % (name, (share.get("holdb", 0.0)) * 1e15))


if __name__ == "__main__":
    main()
