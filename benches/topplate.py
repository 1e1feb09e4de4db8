#!/usr/bin/env python3
"""Top plate of the LSB slice near both ends of the input range, groups stepped against static.

In the converter the LSB slice's higher groups wait parked at VREF until each bit is latched,
then take the bit. The bench finds the slice's toggle points near VREF/64 (every higher bit 0)
and 63 VREF/64 (every higher bit 1) with the groups stepped so and with the groups static at
their final levels from the sampling edge on; the difference is what the parking costs. It also
converts the two ends of the range, 0 V and VREF, and prints the top plate's least and most
voltage between CNV and the strobe over the stepped conversions.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError, signoff_environment  # noqa: E402

LSB_SLICE = 6
TOLERANCE_MV = 0.05
BRACKET_MV = 1.0


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("topplate")
    ends = {"low": (vref / 64, [0] * 5), "high": (vref * 63 / 64, [1] * 5)}
    found = {}
    bench = None
    try:
        bench = slice_deck.SliceBench(folder, LSB_SLICE, header, netlist, vdd, vref, temp, "topplate")
        code = bench.search_trim(vref / 64)
        stepped_from = None
        for end, (nominal, bits) in ends.items():
            bench.set_groups(bits, "bit")
            static = bench.toggle(nominal, 0.0, BRACKET_MV, TOLERANCE_MV)
            bench.set_groups(bits, "vref")
            if stepped_from is None:
                stepped_from = len(bench.top)
            stepped = bench.toggle(nominal, static, BRACKET_MV, TOLERANCE_MV)
            found[end] = (static, stepped)

        # the ends of the input range, groups stepped as the converter steps them
        bench.set_groups([0] * 5, "vref")
        at_zero = bench.decide(0.0)
        bench.set_groups([1] * 5, "vref")
        at_full = bench.decide(vref)
        if at_zero or not at_full:
            raise MeasureError("the LSB slice decided %d at 0 V and %d at VREF" % (at_zero, at_full))
        top_min, top_max = bench.top_extremes(stepped_from)
    except (search.SearchError, SessionError, MeasureError) as error:
        sys.exit("topplate: %s" % error)
    finally:
        if bench is not None:
            bench.close()

    shifts = {end: stepped - static for end, (static, stepped) in found.items()}
    worst = slice_deck.worst_signed(shifts.values())
    print("trim_code = %d" % code)
    for end, (static, stepped) in found.items():
        print("toggle_%s_static_mv = %.4f" % (end, static))
        print("toggle_%s_stepped_mv = %.4f" % (end, stepped))
        print("shift_%s_mv = %.4f" % (end, shifts[end]))
    print("shift_mv = %.4f" % worst)
    print("top_min_v = %.4f" % top_min)
    print("top_max_v = %.4f" % top_max)
    print("top_headroom_mv = %.1f" % ((vdd - top_max) * 1e3))
    print("conversions = %d" % bench.runs)


if __name__ == "__main__":
    main()
