#!/usr/bin/env python3
"""Offset of the LSB slice before and after the trim search, by toggle-point bisection.

The slice runs in the converter's own sequence (bias, timing block, its own taps), and one
ngspice session runs every conversion, so the mismatch sample stays the same throughout. The
specification's residual is judged as calibration leaves it (higher groups static at VSS); the
residual in operating conditions, with the higher groups parked at VREF and stepped at their
strobes, is printed beside it near both ends of the range.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError, signoff_environment  # noqa: E402

LSB_SLICE = 6
TOLERANCE_MV = 0.08
BRACKET_MV = 2.0


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("offset")
    start = time.time()
    low_nominal, high_nominal = vref / 64, vref * 63 / 64
    bench = None
    try:
        bench = slice_deck.SliceBench(folder, LSB_SLICE, header, netlist, vdd, vref, temp, "offset")

        # search as the logic runs it: CAL high, input on the threshold
        code = bench.search_trim(low_nominal)

        # toggle points in operation, higher groups static at VSS as calibration left them
        bench.set_groups([0] * 5, "bit")
        toggles = {}
        bench.set_trim(7)
        toggles[7] = bench.toggle(low_nominal, 0.0, BRACKET_MV, TOLERANCE_MV)
        bench.set_trim(8)
        toggles[8] = bench.toggle(low_nominal, toggles[7] + 2.0, BRACKET_MV, TOLERANCE_MV)
        step_guess = toggles[8] - toggles[7]
        bench.set_trim(0)
        toggles[0] = bench.toggle(low_nominal, toggles[7] - 7 * step_guess, BRACKET_MV, TOLERANCE_MV)
        bench.set_trim(15)
        toggles[15] = bench.toggle(low_nominal, toggles[8] + 7 * step_guess, BRACKET_MV, TOLERANCE_MV)
        step = search.trim_step(toggles[0], toggles[15])
        low, mid, high = search.segment_steps(toggles[0], toggles[7], toggles[8], toggles[15])
        bench.set_trim(code)
        pretrim = 0.5 * (toggles[7] + toggles[8])
        residual = bench.toggle(low_nominal, pretrim + step * (code - 7.5), BRACKET_MV, TOLERANCE_MV)

        # operating conditions: groups parked at VREF and stepped at their strobes
        bench.set_groups([0] * 5, "vref")
        op_low = bench.toggle(low_nominal, residual, BRACKET_MV, TOLERANCE_MV)
        bench.set_groups([1] * 5, "vref")
        op_high = bench.toggle(high_nominal, residual, BRACKET_MV, TOLERANCE_MV)
    except (search.SearchError, SessionError, MeasureError) as error:
        sys.exit("offset: %s" % error)
    finally:
        if bench is not None:
            bench.close()

    op_worst = slice_deck.worst_signed((op_low, op_high))
    print("residual_mv = %.4f" % residual)
    print("pretrim_mv = %.4f" % pretrim)
    print("trim_code = %d" % code)
    print("trim_step_mv = %.4f" % step)
    print("trim_range_mv = %.4f" % (toggles[15] - toggles[0]))
    print("step_low_mv = %.4f" % low)
    print("step_mid_mv = %.4f" % mid)
    print("step_high_mv = %.4f" % high)
    print("step_min_mv = %.4f" % min(low, mid, high))
    print("step_max_mv = %.4f" % max(low, mid, high))
    print("at_end_code = %d" % (1 if search.end_code(code) else 0))
    if search.end_code(code):
        print("note: the trim search ended at end code %d (seed %s)" % (code, os.environ.get("SIGNOFF_SEED", "")))
    print("residual_op_low_mv = %.4f" % op_low)
    print("residual_op_high_mv = %.4f" % op_high)
    print("residual_op_mv = %.4f" % op_worst)
    for name in ("cnv", "stb5", "stb6"):
        print("edge_%s_ns = %.2f" % (name, bench.edges[name]))
    print("conversions = %d" % bench.runs)
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
