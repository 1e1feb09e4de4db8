#!/usr/bin/env python3
"""lookahead bench: conversions within microvolts of the MSB comparator's own toggle point.

There slice 1 resolves late, close to its own strobe; 1 to 5 mV away its own group switching
must not turn it the wrong way (it is held until the line's first tap, as the lower slices are). Each decision is latched at its own
replica tap, and slices 2..6 are held until the strobe of the slice above, so they resolve
against the latched D1: the code must be 31 or 32, never 63 or 0. The toggle point is
found by bisection on D1 with every trim at its mid code and calibration off. PROBE_SESSIONS
ngspice sessions run the conversions, each conversion from its own operating point; only the input
source changes between them. The bisection takes two halvings a round: three sessions decide the
middle and both quarter points at once, and the halves kept are those of a bisection one point at
a time (itaso.measure.bisect_ahead), so the toggle point is the same; the bench's wall time is
that of 12 conversions in turn instead of 20, for 7 more conversions. Those within NEAR of the
toggle point count in major_err_lsb like every other conversion there.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso import measure  # noqa: E402
from itaso.offset_search import SearchError, read_value  # noqa: E402
from itaso.session import Ngspice, SessionError  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CLK_RISE = 4.0e-6          # the bias settles from power-up first
CLK_FALL = 5.2e-6
STOP = 5.65e-6
EDGE = 2e-9
SEARCH = 20e-3              # +-20 mV around VREF/2: calibration is off here
TOLERANCE = 2.5e-6
PROBES = [-30e-6, -10e-6, -3e-6, -1e-6, 1e-6, 3e-6, 10e-6, 30e-6]
KICK_PROBES = [-5e-3, -3e-3, -2e-3, -1e-3, 1e-3, 2e-3, 3e-3, 5e-3]
NEAR = 30e-6
PROBE_SESSIONS = 4
AHEAD = 2                   # halvings a round of the bisection: 2**AHEAD - 1 sessions at once


def deck(env):
    vdd, vref = float(env["SIGNOFF_VDD"]), float(env.get("SIGNOFF_VREF", "1.0"))
    trims = " ".join(("vdd" if bit == 3 else "0") for _ in range(6) for bit in range(4))
    lines = [
        "* ITASO conversions next to the MSB threshold",
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        ".include %s" % os.path.join(ROOT, "cells/itaso.spice"),
        ".include %s" % KIT_CELLS,
        ".option reltol=1e-4 klu",
        "VDD vdd 0 %g" % vdd,
        "VDDL vddl 0 %g" % vdd,
        "VREFS vrefs 0 %g" % vref,
        "RREF vrefs vref 20",
        "VINS vins 0 %.9f" % (vref / 2),
        "RIN vins vin 1k",
        "VCLK clk0 0 PWL(0 0 %g 0 %g %g %g %g %g 0)" % (
            CLK_RISE, CLK_RISE + EDGE, vdd, CLK_FALL, vdd, CLK_FALL + EDGE),
        "XBCLK clk0 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2",
        "* calibration off, every trim at its mid code",
        "XDUT vin vref clk 0 0 0 0 0 0 0 %s" % trims,
        "+ dout0 dout1 dout2 dout3 dout4 dout5 done vdd 0 itaso",
        "* output loads",
    ]
    lines += ["XBD%d dout%d 0 0 vddl vddl doutb%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit) for bit in range(6)]
    lines += [".save v(clk) v(done) " + " ".join("v(dout%d)" % bit for bit in range(6)), ".end"]
    return "\n".join(lines) + "\n"


class Converter:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.codes = {}
        self.latency = 0.0

    def convert(self, vin):
        """Code of one conversion at vin; keeps the worst latency."""
        measures = ["meas tran tfall when v(clk)=%g fall=1" % (self.vdd / 2),
                    "meas tran tdone when v(done)=%g rise=1" % (self.vdd / 2)]
        measures += ["meas tran bit%d find v(dout%d) at=%g" % (bit, bit, STOP - 10e-9) for bit in range(6)]
        text = self.session.run("alter @vins[dc] = %.9f\ntran 0.5n %g 0 200n\n%s\ndestroy all"
                                % (vin, STOP, "\n".join(measures)))
        try:
            latency = read_value(text, "tdone") - read_value(text, "tfall")
            code = 0
            for bit in range(6):
                level = measure.logic_level(read_value(text, "bit%d" % bit), self.vdd)
                code |= level << bit
        except SearchError as error:
            raise measure.MeasureError(str(error))
        if not latency > 0:
            raise measure.MeasureError("DONE before the sampling edge at %.9f V" % vin)
        self.latency = max(self.latency, latency)
        self.codes[vin] = code
        return code


def main():
    env = os.environ
    if "SIGNOFF_DIR" not in env or "SIGNOFF_HEADER" not in env:
        sys.exit("lookahead: not run by signoff")
    folder = env["SIGNOFF_DIR"]
    vdd, vref = float(env["SIGNOFF_VDD"]), float(env.get("SIGNOFF_VREF", "1.0"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "lookahead.sp"), "w") as handle:
        handle.write(deck(env))

    session = Ngspice("lookahead.sp", folder)
    converter = Converter(session, vdd)
    helpers = []
    try:
        # The conversions are independent: they run in PROBE_SESSIONS sessions side by side, since
        # this bench is the last whole-circuit run of the sign-off to end.
        helpers = [Converter(Ngspice("lookahead.sp", folder, log="probes%d.log" % index, large=True), vdd)
                   for index in range(1, PROBE_SESSIONS)]
        workers = [converter] + helpers
        if len(workers) < 2 ** AHEAD - 1:
            raise measure.MeasureError("%d sessions for %d halvings a round" % (len(workers), AHEAD))

        def convert_all(vins):
            """The codes at vins, one conversion a session at a time, in vins' order."""
            shares = [vins[index::len(workers)] for index in range(len(workers))]
            with ThreadPoolExecutor(len(workers)) as pool:
                done = list(pool.map(lambda job: [(vin, job[0].convert(vin)) for vin in job[1]],
                                     zip(workers, shares)))
            codes = dict(pair for share in done for pair in share)
            return [codes[vin] for vin in vins]

        toggle = measure.bisect_ahead(lambda vins: [code >> 5 == 1 for code in convert_all(vins)],
                                      vref / 2 - SEARCH, vref / 2 + SEARCH, TOLERANCE, AHEAD)

        offsets = PROBES + KICK_PROBES
        probed = dict(zip(offsets, convert_all([toggle + offset for offset in offsets])))
        kick = {offset: probed[offset] for offset in KICK_PROBES}
        for worker in helpers:
            converter.codes.update(worker.codes)
            converter.latency = max(converter.latency, worker.latency)
    except (measure.MeasureError, SessionError) as error:
        sys.exit("lookahead: %s" % error)
    finally:
        for worker in [converter] + helpers:
            worker.session.close()

    # within microvolts of the MSB threshold either neighbour code is right
    near = {vin: code for vin, code in converter.codes.items() if abs(vin - toggle) <= NEAR + 1e-9}
    worst = max(min(abs(code - 31), abs(code - 32)) for code in near.values())
    # 1 to 5 mV from the MSB's toggle point its decision must follow the input's side
    msb_wrong = sum((code >> 5) != (offset > 0) for offset, code in kick.items())
    print("msb_toggle_mv = %.4f" % ((toggle - vref / 2) * 1e3))
    print("msb_wrong = %d" % msb_wrong)
    print("kick_codes = %s" % " ".join("%+g:%d" % (offset * 1e3, code) for offset, code in sorted(kick.items())))
    print("major_err_lsb = %d" % worst)
    print("near_latency_ns = %.2f" % (converter.latency * 1e9))
    print("near_codes = %d" % len(near))
    print("codes_seen = %s" % " ".join(str(code) for code in sorted(set(near.values()))))


if __name__ == "__main__":
    main()
