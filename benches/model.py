#!/usr/bin/env python3
"""model bench: block runs at this corner, then the converter model's sine and ramp.

The slices' group wiring is read from the converter's top netlist. The group ratios are those of
the worst of the fixed mismatch seeds. Each slice's offsets come from its toggle points read at its own
strobe in the converter's sequence after its own trim search (nominal devices), one with the bit
just above at 0 and every other higher bit at 1, one with every higher bit at 1. The toggles are
read on the nominal network, so one unseeded group-ratio run goes with the seeds' runs, and each
offset is its toggle less that network's threshold error at the toggle's own condition and less
the change of the slice's own group error from the nominal network to the seed's, which the trim
search, run on the slice's own network, takes out: the ratio error is counted once, in the
ratios (itaso/model_params.ratio_corrections). The decision
delay comes from the slice_delay deck, each slice's time to its strobe from the timing block;
they give the decision slack printed per slice. The comparator's noise is an estimate from .noise
on the schematic comparator, the sampler's from .noise of the input network. The block runs go
side by side in worker processes (itaso/model_params.py).
"""

import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import model_params, wiring  # noqa: E402
from itaso.session import signoff_environment  # noqa: E402
from model import converter  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEEDS = range(1, 21)


def main():
    folder, header, netlist, vdd, temp, vref = signoff_environment("model")
    start = time.time()
    try:
        values, side = model_params.parameters(folder, header, netlist, vdd, vref, temp, seeds=SEEDS)
        groups = wiring.read(os.path.join(ROOT, "cells/itaso.spice"))
        params = converter.Parameters.from_values(values, groups)
    except (model_params.ParameterError, converter.ModelError, wiring.WiringError) as error:
        sys.exit("model: %s" % error)

    sine = converter.sine_test(params)
    line = converter.linearity(params)
    print("sndr_db = %.3f" % sine.sndr_db)
    print("enob = %.3f" % sine.enob)
    print("dnl_lsb = %.4f" % line.dnl_lsb)
    print("inl_lsb = %.4f" % line.inl_lsb)
    print("noise_uv_est = %.1f" % (params.noise_v * 1e6))
    print("note: noise_uv_est is the comparator's input-referred noise, an estimate from .noise")
    print("ktc_uv = %.1f" % (params.ktc_v * 1e6))
    print("wiring_canonical = %d" % (groups == converter.canonical_wiring()))
    converter.print_slack(params)
    for name, value in params.values().items():
        print("param_%s = %.7g" % (name, value))
    for name, value in side.items():
        print("%s = %s" % (name, ("%.5g" % value) if isinstance(value, float) else value))
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
