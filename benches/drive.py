#!/usr/bin/env python3
"""The slice deck's stand-in drive against the converter's own blocks, at one corner.

Two cases: slice 2 with D1 = 0 (group 1 parked at VREF and stepping to VSS at STB1) and slice 6
with every higher bit 0. For each, the stand-in (slice_deck.SliceBench, groups parked at VREF)
runs the calibration's trim search, then the toggle point is bisected near the tap and one
conversion is recorded half an LSB (VREF/128) either side of it. The real deck
(drive_deck.RealBench: bias, timing block and all six slices wired as in cells/itaso.spice, the
lower slices loading each DF) then does the same with the slice under test at the same trim code
and the other slices at mid code. Printed: each figure of both drives and their difference (real
minus stand-in), the worst of each, and whether they lie within 0.2 mV and 1 ns.

Slice 2's stepped group pulls its toggle point more than half an LSB below the tap, so both
conversions about the tap decide 1 there; a second pair half an LSB either side of the
stand-in's toggle point, the same inputs in both decks, times a 0 as well. A 0 that has not
resolved by the read (EN's fall in the real deck) has no time and is left out of the worst;
O3 at the strobe is printed for every conversion.

At most two ngspice processes run at once: the stand-in's timing and slice sessions, then the
real deck's one.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import drive_deck  # noqa: E402
from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError, signoff_environment  # noqa: E402

# (slice, higher bits)
CASES = ((2, (0,)), (6, (0, 0, 0, 0, 0)))
TOLERANCE_MV = 0.05
# a guess only: the stepped group pulls the toggle low (slice 2 by several mV); find_toggle widens
GUESS_MV = {2: -8.0, 6: -1.5}
STANDIN_BRACKET_MV = 2.0
REAL_BRACKET_MV = 0.5
TOGGLE_LIMIT_MV = 0.2
DECISION_LIMIT_NS = 1.0
def standin_case(folder, k, bits, header, netlist, vdd, vref, temp):
    sub = os.path.join(folder, "standin%d" % k)
    os.makedirs(sub, exist_ok=True)
    bench = slice_deck.SliceBench(sub, k, header, netlist, vdd, vref, temp, "standin")
    try:
        code = bench.search_trim(vref / 2 ** k)
        bench.set_groups(list(bits), "vref")
        tap = drive_deck.threshold(k, bits, vref)
        toggle = bench.toggle(tap, GUESS_MV[k], STANDIN_BRACKET_MV, TOLERANCE_MV)
        sides = {side: drive_deck.standin_convert(bench, bits, vin)
                 for side, vin in drive_deck.side_inputs(tap, toggle, vref).items()}
        return {"code": code, "toggle": toggle, "sides": sides, "edges": dict(bench.edges), "runs": bench.runs}
    finally:
        bench.close()


def real_case(real, k, bits, vref, standin):
    stop = slice_deck.CLK_FALL_NS + standin["edges"]["stb%d" % k] + drive_deck.STOP_AFTER_STROBE_NS
    tap = drive_deck.threshold(k, bits, vref)
    toggle = search.find_toggle(lambda x: real.convert(k, bits, tap + x * 1e-3, stop, False)["bit"],
                                standin["toggle"] - REAL_BRACKET_MV, standin["toggle"] + REAL_BRACKET_MV,
                                TOLERANCE_MV)
    sides = {side: real.convert(k, bits, vin, stop)
             for side, vin in drive_deck.side_inputs(tap, standin["toggle"], vref).items()}
    return {"toggle": toggle, "sides": sides}


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("drive")
    start = time.time()
    standin, real_found = {}, {}
    real = None
    try:
        for k, bits in CASES:
            standin[k] = standin_case(folder, k, bits, header, netlist, vdd, vref, temp)
            print("trim_code_s%d = %d" % (k, standin[k]["code"]), flush=True)
            print("toggle_s%d_standin_mv = %.4f" % (k, standin[k]["toggle"]), flush=True)
        trims = {k: drive_deck.MID_TRIM for k in range(1, drive_deck.SLICES + 1)}
        trims.update({k: standin[k]["code"] for k, _ in CASES})
        sub = os.path.join(folder, "real")
        os.makedirs(sub, exist_ok=True)
        real = drive_deck.RealBench(sub, header, netlist, vdd, vref, trims)
        for k, bits in CASES:
            real_found[k] = real_case(real, k, bits, vref, standin[k])
            print("toggle_s%d_real_mv = %.4f" % (k, real_found[k]["toggle"]), flush=True)
        toggle_diffs, decision_diffs, tap_diffs = [], [], []
        for k, _ in CASES:
            toggle_diff = real_found[k]["toggle"] - standin[k]["toggle"]
            toggle_diffs.append(toggle_diff)
            print("toggle_diff_s%d_mv = %.4f" % (k, toggle_diff))
            for side, about, _ in drive_deck.SIDES:
                ours, theirs = standin[k]["sides"][side], real_found[k]["sides"][side]
                diff = drive_deck.difference(ours, theirs)
                print("bit_s%d_%s = %d" % (k, side, ours["bit"]))
                for deck, found in (("standin", ours), ("real", theirs)):
                    # a 0 that O3 has not reached by the read (or EN's fall) has no time
                    print("resolved_s%d_%s_%s = %d" % (k, side, deck, found["decision_ns"] is not None))
                    if found["decision_ns"] is not None:
                        print("decision_s%d_%s_%s_ns = %.3f" % (k, side, deck, found["decision_ns"]))
                        print("margin_s%d_%s_%s_ns = %.3f" % (k, side, deck, found["margin_ns"]))
                    print("o3_strobe_s%d_%s_%s_mv = %.1f" % (k, side, deck, found["o3_strobe_v"] * 1e3))
                print("o3_strobe_diff_s%d_%s_mv = %.1f" % (k, side, diff["o3_strobe_v"] * 1e3))
                if diff["decision_ns"] is not None:
                    decision_diffs.append(diff["decision_ns"])
                    if about == "tap":
                        tap_diffs.append(diff["decision_ns"])
                    print("decision_diff_s%d_%s_ns = %.3f" % (k, side, diff["decision_ns"]))
            # edges and spacing from the first conversion: the group falls at the strobe above
            first = drive_deck.SIDES[0][0]
            ours, theirs = standin[k]["sides"][first], real_found[k]["sides"][first]
            diff = drive_deck.difference(ours, theirs)
            for key in ("spacing_ns", "release_ns", "strobe_ns"):
                name = key[:-3]
                print("%s_s%d_standin_ns = %.3f" % (name, k, ours[key]))
                print("%s_s%d_real_ns = %.3f" % (name, k, theirs[key]))
                print("%s_diff_s%d_ns = %.3f" % (name, k, diff[key]))
    except (search.SearchError, SessionError, MeasureError, OSError) as error:
        sys.exit("drive: %s" % error)
    finally:
        if real is not None:
            real.close()

    print("toggle_diff_worst_mv = %.4f" % slice_deck.worst_signed(toggle_diffs))
    print("decision_compared = %d" % len(decision_diffs))
    if tap_diffs:
        print("decision_diff_tap_worst_ns = %.3f" % slice_deck.worst_signed(tap_diffs))
    if not decision_diffs:
        sys.exit("drive: no decision resolved in both decks")
    print("decision_diff_worst_ns = %.3f" % slice_deck.worst_signed(decision_diffs))
    print("toggle_within = %d" % drive_deck.within(toggle_diffs, TOGGLE_LIMIT_MV))
    print("decision_within = %d" % drive_deck.within(decision_diffs, DECISION_LIMIT_NS))
    print("conversions_standin = %d" % sum(standin[k]["runs"] for k, _ in CASES))
    print("conversions_real = %d" % real.runs)
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
