#!/usr/bin/env python3
"""Drift of the six trimmed thresholds with temperature and supply after a start-up calibration.

Each slice, wired as in the converter, is trimmed by the calibration logic's search at the
corner's own supply and temperature. With those trims kept, its toggle point (higher bits 0,
groups static, CAL low) is found again at -40 C and 85 C and at 1.7 V and 1.9 V, and the worst
distance from the slice's ideal threshold VREF 2^-k is printed.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError, signoff_environment  # noqa: E402

TOLERANCE_MV = 0.1
BRACKET_MV = 1.0
TEMPERATURES = (-40.0, 85.0)
SUPPLIES = (1.7, 1.9)


def drift_of(k, folder, header, netlist, vdd, vref, temp):
    """(trim code, {condition: toggle point in mV from VREF 2^-k}) for slice k."""
    tap = vref * 2.0 ** -k
    bench = slice_deck.SliceBench(folder, k, header, netlist, vdd, vref, temp, "drift")
    try:
        code = bench.search_trim(tap)
        bench.set_groups([0] * (k - 1), "bit")
        points = {"trimmed": bench.toggle(tap, 0.0, BRACKET_MV, TOLERANCE_MV)}
        for celsius in TEMPERATURES:
            bench.set_conditions(vdd, celsius)
            points["t%+d" % celsius] = bench.toggle(tap, points["trimmed"], BRACKET_MV, TOLERANCE_MV)
        for supply in SUPPLIES:
            bench.set_conditions(supply, temp)
            points["v%.1f" % supply] = bench.toggle(tap, points["trimmed"], BRACKET_MV, TOLERANCE_MV)
        return code, points, bench.runs
    finally:
        bench.close()


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("drift")
    points_all = []
    conversions = 0
    try:
        for k in range(1, slice_deck.SLICES + 1):
            code, points, runs = drift_of(k, folder, header, netlist, vdd, vref, temp)
            conversions += runs
            print("trim%d = %d" % (k, code))
            for name, value in points.items():
                print("toggle%d_%s_mv = %.4f" % (k, name.replace("+", "p").replace("-", "m").replace(".", "p"), value))
                points_all.append(value)
    except (search.SearchError, SessionError, MeasureError) as error:
        sys.exit("drift: %s" % error)
    print("drift_mv = %.4f" % slice_deck.worst_signed(points_all))
    print("conversions = %d" % conversions)


if __name__ == "__main__":
    main()
