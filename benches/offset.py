#!/usr/bin/env python3
"""Offset of the LSB slice before and after the trim search, by toggle-point bisection.

The slice runs in the converter's own sequence (bias, timing block, its own taps), and one
ngspice session runs every conversion, so the mismatch sample stays the same throughout. The
specification's residual is judged as calibration leaves it (higher groups static at VSS); the
residual in operating conditions, with the higher groups parked at VREF and stepped at their
strobes, is printed beside it near both ends of the range.

Each bisection starts on a bracket about a prediction (the residual near zero after the search,
the other codes along the line through the toggle points already measured, the residuals in
operating conditions at the parked groups' usual pull), and widens if the prediction is wrong.
A toggle point is bisected once for each trim code: a search that ends at 7 or 8 gives that
code's point with the residual.

Mismatch samples (SIGNOFF_SEED set) do not bisect the toggle points at codes 0 and 15, so
trim_step_mv, trim_range_mv and step_low/mid/high/min/max_mv are not computed for them: the rows
that read them (trim_step, trim_even_min, trim_even_max) have no samples and are judged on the
nominal runs alone. Every run prints the residual, the pre-trim offset, the trim code and the
residuals in operating conditions.
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import offset_search as search  # noqa: E402
from itaso import slice_deck  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import SessionError, mismatch_seed, signoff_environment  # noqa: E402

LSB_SLICE = 6
TOLERANCE_MV = 0.08
# trim step for a prediction from one toggle point (trim_step row: 1.5..2.5 mV)
STEP_MV = 2.0
# half brackets: 2.4 and 1.2 mV wide, 5 and 4 halvings to 0.075 mV
WIDE_MV = 1.2    # residual after the search (about half a step), op residual near VREF/64
NEAR_MV = 0.6    # a code predicted from the toggle points beside it
# the parked groups' pull on the toggle near VREF/64 and 63 VREF/64 (-1.5..-0.5 and -0.6..-0.3 mV
# at ss_cold and ff_hot), a prediction only
OP_LOW_SHIFT_MV = -1.0
OP_HIGH_SHIFT_MV = -0.5


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("offset")
    seed = mismatch_seed("offset")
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

        def toggle_at(trim, guess_mv, bracket_mv):
            if trim not in toggles:
                bench.set_trim(trim)
                toggles[trim] = bench.toggle(low_nominal, guess_mv, bracket_mv, TOLERANCE_MV)
            return toggles[trim]

        residual = toggle_at(code, 0.0, WIDE_MV)
        ends = (0, 15) if seed is None else ()
        for trim in (7, 8) + ends:
            toggle_at(trim, search.predict_toggle(trim, toggles, STEP_MV), NEAR_MV)
        pretrim = 0.5 * (toggles[7] + toggles[8])
        if seed is None:
            step = search.trim_step(toggles[0], toggles[15])
            low, mid, high = search.segment_steps(toggles[0], toggles[7], toggles[8], toggles[15])

        # operating conditions: groups parked at VREF and stepped at their strobes
        bench.set_trim(code)
        bench.set_groups([0] * 5, "vref")
        op_low = bench.toggle(low_nominal, residual + OP_LOW_SHIFT_MV, WIDE_MV, TOLERANCE_MV)
        bench.set_groups([1] * 5, "vref")
        op_high = bench.toggle(high_nominal, residual + OP_HIGH_SHIFT_MV, NEAR_MV, TOLERANCE_MV)
    except (search.SearchError, SessionError, MeasureError) as error:
        sys.exit("offset: %s" % error)
    finally:
        if bench is not None:
            bench.close()

    op_worst = slice_deck.worst_signed((op_low, op_high))
    print("residual_mv = %.4f" % residual)
    print("pretrim_mv = %.4f" % pretrim)
    print("trim_code = %d" % code)
    if seed is None:
        print("trim_step_mv = %.4f" % step)
        print("trim_range_mv = %.4f" % (toggles[15] - toggles[0]))
        print("step_low_mv = %.4f" % low)
        print("step_mid_mv = %.4f" % mid)
        print("step_high_mv = %.4f" % high)
        print("step_min_mv = %.4f" % min(low, mid, high))
        print("step_max_mv = %.4f" % max(low, mid, high))
    print("at_end_code = %d" % (1 if search.end_code(code) else 0))
    if search.end_code(code):
        print("note: the trim search ended at end code %d (seed %s)" % (code, "nominal" if seed is None else seed))
    print("residual_op_low_mv = %.4f" % op_low)
    print("residual_op_high_mv = %.4f" % op_high)
    print("residual_op_mv = %.4f" % op_worst)
    for name in ("cnv", "stb5", "stb6"):
        print("edge_%s_ns = %.2f" % (name, bench.edges[name]))
    print("conversions = %d" % bench.runs)
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
