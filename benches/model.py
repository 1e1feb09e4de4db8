#!/usr/bin/env python3
"""model bench: block runs at this corner, then the converter model's sine and ramp.

The slices' group wiring is read from the converter's top netlist. The group ratios are those of the worst of the fixed mismatch seeds; each slice's offset is its
toggle point in operating conditions after its own trim search (nominal devices); the decision
delay comes from the slice_delay deck, each slice's time to its strobe from the timing block;
the comparator's noise is an estimate from .noise on the schematic comparator, the sampler's
from .noise of the input network.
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
    for name, value in params.values().items():
        print("param_%s = %.7g" % (name, value))
    for name, value in side.items():
        print("%s = %s" % (name, ("%.5g" % value) if isinstance(value, float) else value))
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
