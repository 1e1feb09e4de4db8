#!/usr/bin/env python3
"""Group ratios of one slice's capacitor network on transistors, with unit mismatch (DR-13).

One slice, driven at its ports alone, converts eight sampled inputs in one transient: two inputs
either side of 0 V for the pattern with every group at VSS, and the ideal null VREF 2^-j for each
one-group pattern G = e_j. Each conversion resets the top plate (AZ1 closed onto the first
stage's output, which EN low holds at VSS), samples the input on every bottom plate (CNV low,
BUS), opens AZ1..AZ3 and starts the conversion (CNV high), where the group inputs set each bottom
plate to VREF or VSS. The top plate's step at CNV, read on
v(xs.top), is C_array (null - vin) / (C_array + C_p); the line through the two steps of pattern 0
gives its null and that gain, each other step over the gain gives its pattern's null, and
r_j = (null_j - null_0) / VREF. The deck and its analysis are in itaso/cap_ratio.py.

The comparator is off (EN low, no bias), so that the top plate sees no gain and settles to a
level set by the network's charge alone; REL is high, so the hold never engages; trim code 8.
At a null the top plate ends where it was left, so its parasitics drop out of the ratios.
"""

import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from itaso import cap_ratio as cr  # noqa: E402
from itaso.session import SessionError, ngspice_environment, signoff_environment  # noqa: E402

# lines of ngspice's output that void the run (a failed meas among them)
FAILED = re.compile(r"error|fatal|singular|timestep too small|aborted|failed", re.I)


def main():
    folder, header, netlist, vdd, _, vref = signoff_environment("cap_ratio")
    start = time.time()
    runs = cr.conversions(vref)
    deck = cr.write_deck(folder, header, netlist, vdd, runs)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\n")
    try:
        environment = ngspice_environment()
    except SessionError as error:
        sys.exit("cap_ratio: %s" % error)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, env=environment)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        sys.exit("cap_ratio: ngspice exited with %d; see ngspice.log" % result.returncode)
    for line in result.stdout.splitlines():
        if FAILED.search(line):
            sys.exit("cap_ratio: ngspice: %s" % line.strip())
    try:
        figures = cr.analyse(result.stdout, runs, vref)
    except cr.CapRatioError as error:
        sys.exit("cap_ratio: %s" % error)
    r = figures["r"]
    for index, value in enumerate(r, start=1):
        print("r%d = %.7f" % (index, value))
    print("ratio_err_pct = %.4f" % figures["ratio_err_pct"])
    print("mid_shift_mv = %.4f" % figures["mid_shift_mv"])
    print("threshold_err_mv = %.4f" % figures["threshold_err_mv"])
    print("null0_mv = %.4f" % (1e3 * figures["nulls"][0]))
    print("top_gain = %.5f" % figures["gain"])
    print("settle_uv = %.3f" % (1e6 * figures["settle"]))
    print("bench_seconds = %.1f" % (time.time() - start))


if __name__ == "__main__":
    main()
