#!/usr/bin/env python3
"""adc bench: the whole converter from reset, its calibration, then the 16 code-centre levels.

Run by signoff as a command bench (once per corner) from the project root; it writes its deck
into $SIGNOFF_DIR, builds the calibration logic there with iverilog and runs ngspice.
"""

import os
import subprocess
import sys
import time as clock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso import adc_figures, measure, model_params, wiring  # noqa: E402
from itaso.session import signoff_environment  # noqa: E402
from model import converter  # noqa: E402

PERIOD = 5e-6
CLK_DELAY = 1e-6
RESET_RELEASE = 4.75e-6
CAL_ALLOWANCE = 29          # clocks from reset release before the first level (27 used)
EDGE = 2e-9
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def schedule(levels):
    """Sampling edge of each level's conversion and the PWL of the input source."""
    first_rise = CLK_DELAY + PERIOD * (int((RESET_RELEASE - CLK_DELAY) / PERIOD) + 1)
    first_track = first_rise + CAL_ALLOWANCE * PERIOD
    samples = [first_track + PERIOD / 2 + index * PERIOD for index in range(len(levels))]
    points = [(0.0, 0.5)]
    for (_, vin), sample in zip(levels, samples):
        step = sample - PERIOD / 2 - PERIOD / 4
        points += [(step, points[-1][1]), (step + EDGE, vin)]
    stop = samples[-1] + PERIOD / 2 + 0.3e-6
    return samples, points, stop


def deck(env, levels):
    vdd, vref = float(env["SIGNOFF_VDD"]), float(env.get("SIGNOFF_VREF", "1.0"))
    samples, points, stop = schedule(levels)
    pwl = " ".join("%.9g %.7g" % point for point in points)
    high = PERIOD / 2 - EDGE
    names = adc_figures.vectors()
    lines = [
        "* ITASO whole converter at %s" % env.get("SIGNOFF_CORNER", "?"),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        ".include %s" % os.path.join(ROOT, "cells/itaso.spice"),
        ".include %s" % KIT_CELLS,
        ".include %s" % os.path.join(ROOT, "benches/cal_logic.inc"),
        "",
        "* Codes need 1 mV, not the offset bench's 0.1 mV, and KLU halves the run time",
        ".option reltol=1e-3 klu",
        "",
        "* supplies; the logic's buffers and the bench's own drivers have a supply of their own",
        "VDD vdd 0 %g" % vdd,
        "VDDL vddl 0 %g" % vdd,
        "VREFS vrefs 0 %g" % vref,
        "RREF vrefs vref 20",
        "",
        "* input through 1 kOhm",
        "VINS vins 0 PWL(%s)" % pwl,
        "RIN vins vin 1k",
        "",
        "* clock and reset with real edges through kit buffers",
        "VCLK clk0 0 PULSE(0 %g %g %g %g %g %g)" % (vdd, CLK_DELAY, EDGE, EDGE, high, PERIOD),
        "XBCLK clk0 0 0 vddl vddl clk sky130_fd_sc_hd__buf_2",
        "VRST rst0 0 PWL(0 0 %g 0 %g %g)" % (RESET_RELEASE, RESET_RELEASE + EDGE, vdd),
        "XBRST rst0 0 0 vddl vddl rst_n sky130_fd_sc_hd__buf_2",
        "",
        "* calibration logic in Icarus, its outputs through kit buffers",
        "XLOGIC clk rst_n doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 cal tap0 tap1 tap2 tap3 tap4 tap5",
        "+ " + " ".join("t%d_%d" % (k, b) for k in range(1, 7) for b in range(4)),
        "+ caldone vddl 0 cal_logic",
        "",
        "XDUT vin vref clk cal tap0 tap1 tap2 tap3 tap4 tap5",
        "+ " + " ".join("t%d_%d" % (k, b) for k in range(1, 7) for b in range(4)),
        "+ dout0 dout1 dout2 dout3 dout4 dout5 done vdd 0 itaso",
        "",
        "* the logic's input cells load DOUT",
    ] + ["XBD%d dout%d 0 0 vddl vddl doutb%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit) for bit in range(6)] + [
        "",
        ".control",
        "save " + " ".join(names),
        "tran 1n %.9g 0 200n" % stop,
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata waves.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", samples, stop


def agreement(folder, levels, found, vdd, vref):
    """The model's codes for the levels and their worst difference from the transistor codes.

    The model runs at this corner on the same netlist with the trims found in the transient, and
    without noise, as the transient's devices are silent.
    """
    trims = [found["trim%d" % k] for k in range(1, adc_figures.SLICES + 1)]
    signoff = signoff_environment("adc")
    try:
        values, _ = model_params.parameters(os.path.join(folder, "model"), signoff.header, signoff.netlist,
                                            vdd, vref, signoff.temp, trims=trims, noise=False)
        groups = wiring.read(os.path.join(ROOT, "cells/itaso.spice"))
        params = converter.Parameters.from_values(values, groups)
        model_codes = converter.convert(params, [vin for _, vin in levels])
        agree, codes = adc_figures.model_agreement(levels, found, model_codes)
    except (model_params.ParameterError, converter.ModelError, wiring.WiringError, measure.MeasureError) as error:
        sys.exit("adc: model: %s" % error)
    codes["model_agree_lsb"] = agree
    return codes


def main():
    env = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if name not in env]
    if missing:
        sys.exit("adc: not run by signoff (missing %s)" % ", ".join(missing))
    folder = env["SIGNOFF_DIR"]
    levels = adc_figures.read_levels(os.path.join(ROOT, "tests/cases/levels.txt"))
    text, samples, _ = deck(env, levels)

    subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "cal_ctrl.vvp"),
                    os.path.join(ROOT, "rtl/cal_ctrl.sv")], check=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    with open(os.path.join(folder, "adc.sp"), "w") as handle:
        handle.write(text)

    started = clock.time()
    with open(os.path.join(folder, "adc.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "adc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    minutes = (clock.time() - started) / 60
    with open(os.path.join(folder, "adc.log")) as log:
        text = log.read()
    if result.returncode != 0 or "simulation(s) aborted" in text or "\nError" in text:
        sys.stdout.write(text[-4000:])
        sys.exit("adc: ngspice failed (exit %d)" % result.returncode)

    vdd, vref = float(env["SIGNOFF_VDD"]), float(env.get("SIGNOFF_VREF", "1.0"))
    try:
        time, wave = measure.read_wrdata(os.path.join(folder, "waves.txt"), adc_figures.vectors())
        found = adc_figures.figures(time, wave, vdd, vref, levels, samples)
    except measure.MeasureError as error:
        sys.exit("adc: %s" % error)
    found["sim_minutes"] = minutes

    found.update(agreement(folder, levels, found, vdd, vref))
    for name, value in found.items():
        print("%s = %s" % (name, ("%.6g" % value) if isinstance(value, float) else value))


if __name__ == "__main__":
    main()
