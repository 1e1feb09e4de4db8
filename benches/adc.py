#!/usr/bin/env python3
"""adc bench: the whole converter from reset, its calibration, then the 16 code-centre levels.

Run by signoff as a command bench (once per corner) from the project root; it writes its deck
into $SIGNOFF_DIR, builds the calibration logic there with iverilog and runs ngspice.

One transient a corner runs from reset through CAL_DONE and every level, with the logic in
Icarus throughout. It pauses when CAL_DONE rises, so that the model's block runs for the
agreement row start with the trims found, and then runs on to the last level's read. The logic's
outputs (CAL, TAP, the trims, CAL_DONE) stay in the record to its end, and the bench fails if
any of them moves after CAL_DONE.
"""

import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso import adc_figures, measure, model_params, wiring  # noqa: E402
from itaso.offset_search import SearchError, read_value  # noqa: E402
from itaso.session import Ngspice, SessionError, signoff_environment  # noqa: E402
from model import converter  # noqa: E402

PERIOD = 5e-6
CLK_DELAY = 1e-6            # first CLK rising edge, while RST_N is low
# RST_N is released after one CLK rising edge while it is low, as the datasheet asks: the logic's
# flip-flops are reset by RST_N low at a clock edge or by RST_N falling, and RST_N low from the
# start gives no falling edge
RESET_RELEASE = 1.5e-6
CAL_CLOCKS = 27             # the logic's calibration length; the level schedule follows it
CAL_CLOCKS_MAX = 40         # the specification's limit: the transient runs no longer
EDGE = 2e-9
STEP_AHEAD = 0.75 * PERIOD  # an input step comes this long before its level's sampling edge
TAIL = 0.1e-6               # a record ends this long after its last read edge
# Breakpoints ahead of each CLK source edge, so that the steps leading into the edge are short.
# After an idle step of up to 200 ns, the first step after the edge's own breakpoint (0.35 ns at
# ff_hot) let all six output flip-flops settle flipped while nothing drove them, and the error
# estimate, spanning the long step before, passed it (doc/failures.md, the word lost at the clock
# edge).
GUARD = (-4e-9, -2e-9, -1e-9, -0.5e-9, -0.25e-9)
STEP_INTO_EDGE = 0.25e-9    # the longest step of the last 0.5 ns before a CLK source edge
STEP_OUT_OF_EDGE = 0.6e-9   # the longest step of the first 1 ns after it
# Codes need 1 mV; the pair at 1e-3 and 3e-4 (doc/design_review.rst, DR-27) is the bench's
# convergence run. ITASO_ADC_RELTOL sets the deck's tolerance for that pair, outside CI.
RELTOL = 1e-3
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Icarus-side names of the logic's outputs (benches/cal_logic.inc) and the nets they drive
LOGIC_NETS = ["cal"] + ["tap%d" % b for b in range(6)] + \
    ["t%d_%d" % (k, b) for k in range(1, 7) for b in range(4)] + ["caldone"]


def rise(n):
    """The n-th CLK rising crossing's nominal time (n = 0 is the first)."""
    return CLK_DELAY + EDGE / 2 + n * PERIOD


def cal_done_rise():
    """Index of the CLK rising edge on which CAL_DONE rises: the logic's CAL_CLOCKS-th after
    reset release."""
    first = next(n for n in range(CAL_CLOCKS_MAX) if rise(n) > RESET_RELEASE)
    return first + CAL_CLOCKS - 1


def calibration_samples(count):
    """Nominal sampling edges of the first `count` levels: the first tracks from the rising edge
    on which CAL_DONE rises."""
    return [rise(cal_done_rise() + index) + PERIOD / 2 for index in range(count)]


def clock_edges(stop):
    """Start times of the CLK source's rising and falling ramps up to stop."""
    edges = []
    for n in range(int((stop - CLK_DELAY) / PERIOD) + 2):
        edges += [CLK_DELAY + n * PERIOD, CLK_DELAY + n * PERIOD + PERIOD / 2]
    return [edge for edge in edges if edge < stop]


def guard_points(stop):
    """PWL points of a source that sets a breakpoint GUARD ahead of every CLK source edge."""
    times = sorted(edge + offset for edge in clock_edges(stop) for offset in GUARD if edge + offset > 0)
    return " ".join("%.9g 0" % when for when in [0.0] + times)


def input_points(first_vin, later):
    """PWL points of the input: first_vin from t = 0, then each (sampling edge, vin) in turn,
    stepped STEP_AHEAD before its sampling edge."""
    points = [(0.0, first_vin)]
    for sample, vin in later:
        step = sample - STEP_AHEAD
        points += [(step, points[-1][1]), (step + EDGE, vin)]
    return points


def deck(env, points, title, stop, reltol=RELTOL):
    """Deck text of the whole-converter transient, with the calibration logic in Icarus
    (benches/cal_logic.inc)."""
    vdd, vref = float(env["SIGNOFF_VDD"]), float(env.get("SIGNOFF_VREF", "1.0"))
    pwl = " ".join("%.9g %.7g" % point for point in points)
    high = PERIOD / 2 - EDGE
    trims = " ".join("t%d_%d" % (k, b) for k in range(1, 7) for b in range(4))
    lines = [
        "* ITASO whole converter at %s: %s" % (env.get("SIGNOFF_CORNER", "?"), title),
        ".include %s" % env["SIGNOFF_HEADER"],
        ".include %s" % env["SIGNOFF_NETLIST"],
        ".include %s" % os.path.join(ROOT, "cells/itaso.spice"),
        ".include %s" % KIT_CELLS,
        "",
        "* Codes need 1 mV, not the offset bench's 0.1 mV, and KLU halves the run time. The logic's",
        "* XSPICE devices force trtol = 1 wherever they are; the deck sets it too",
        ".option reltol=%g klu trtol=1" % reltol,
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
        "* breakpoints only: short steps into every CLK edge",
        "VGUARD guard 0 PWL(%s)" % guard_points(stop),
        "RGUARD guard 0 1meg",
        "",
        "* calibration logic in Icarus, its outputs through kit buffers",
        ".include %s" % os.path.join(ROOT, "benches/cal_logic.inc"),
        "XLOGIC clk rst_n doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 cal tap0 tap1 tap2 tap3 tap4 tap5",
        "+ %s caldone vddl 0 cal_logic" % trims,
        "",
        "XDUT vin vref clk cal tap0 tap1 tap2 tap3 tap4 tap5 %s" % trims,
        "+ dout0 dout1 dout2 dout3 dout4 dout5 done vdd 0 itaso",
        "",
        "* the logic's input cells load DOUT",
    ] + ["XBD%d dout%d 0 0 vddl vddl doutb%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit) for bit in range(6)]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def write_start_file(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def write_data(names, path):
    return "set wr_singlescale\nset wr_vecnames\nwrdata %s %s" % (path, " ".join(names))


def slice_nets_missing(netlist, names):
    """The slice's inner nets among the saved traces (v(xdut.xsK.NET)) that the slice's netlist
    doesn't name. An extracted slice whose layout and schematic differ has its nets named by
    place, and ngspice would find no DR only when the record is written, at the run's end."""
    wanted = sorted({match.group(1) for match in (re.fullmatch(r"v\(xdut\.xs\d+\.(\w+)\)", name) for name in names)
                     if match})
    nets, inside = set(), False
    for line in re.sub(r"\n\s*\+", " ", netlist.lower()).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "slice"
            nets.update(words[2:] if inside else [])
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] in "xmrcd":
            nets.update(word for word in words[1:] if "=" not in word)
    return [net for net in wanted if net not in nets]


# ---- the transient ----

class Transient:
    """The whole-converter transient in an ngspice session: it pauses when CAL_DONE rises, then
    runs on to the last level's read."""

    def __init__(self, folder, env, levels, reltol=RELTOL):
        with open(env["SIGNOFF_NETLIST"]) as handle:
            missing = slice_nets_missing(handle.read(), adc_figures.vectors())
        if missing:
            raise measure.MeasureError("the slice's netlist names no %s (layout and schematic apart?)"
                                       % " ".join(missing))
        self.folder = folder
        self.vdd = float(env["SIGNOFF_VDD"])
        self.samples = calibration_samples(len(levels))
        self.stop = self.samples[-1] + PERIOD / 2 + TAIL
        self.limit = rise(cal_done_rise() - CAL_CLOCKS + CAL_CLOCKS_MAX + 1)
        later = list(zip(self.samples[1:], [vin for _, vin in levels[1:]]))
        with open(os.path.join(folder, "adc.sp"), "w") as handle:
            handle.write(deck(env, input_points(levels[0][1], later), "calibration and every level",
                              max(self.stop, self.limit), reltol))
        subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "cal_ctrl.vvp"),
                        os.path.join(ROOT, "rtl/cal_ctrl.sv")], check=True)
        write_start_file(folder)
        self.session = Ngspice("adc.sp", folder, log="adc.log")

    def to_cal_done(self):
        """Run until CAL_DONE has risen and the logic's outputs have settled; their levels by net."""
        text = self.session.run("save %s\nstop when v(caldone) > %g\ntran 1n %.9g 0 200n\n"
                                "let tlast = time[length(time) - 1]\nprint tlast"
                                % (" ".join(adc_figures.vectors()), self.vdd / 2, max(self.stop, self.limit)))
        when = read_value(text, "tlast")
        if when >= self.limit - 1e-9:
            raise measure.MeasureError("CAL_DONE did not rise within %d clocks" % CAL_CLOCKS_MAX)
        text = self.session.run("delete all\nstop when time > %.9g\nresume\nlet ilast = length(time) - 1\n%s"
                                % (when + 10e-9, "\n".join("let lv_%s = v(%s)[ilast]\nprint lv_%s" % (net, net, net)
                                                           for net in LOGIC_NETS)))
        levels = {net: measure.logic_level(read_value(text, "lv_" + net), self.vdd) for net in LOGIC_NETS}
        if levels["cal"] or not levels["caldone"]:
            raise measure.MeasureError("CAL still high or CAL_DONE low after CAL_DONE rose")
        return when, levels

    def finish(self):
        """Run to the end of the last level's read and write the traces."""
        self.session.run("delete all\nstop when time > %.9g\nresume\n%s"
                         % (self.stop, write_data(adc_figures.vectors(), "waves.txt")))
        self.session.close()


# ---- the model ----

def agreement(folder, levels, trims, vdd, vref, temp, header, netlist):
    """The model's codes for the levels at this corner, on the same netlist with the trims found
    in the transient, and without noise, as the transient's devices are silent."""
    values, _ = model_params.parameters(folder, header, netlist, vdd, vref, temp, trims=trims, noise=False)
    groups = wiring.read(os.path.join(ROOT, "cells/itaso.spice"))
    params = converter.Parameters.from_values(values, groups)
    offsets = {"model_off%d_mv" % k: value * 1e3 for k, value in enumerate(params.offsets_v, 1)}
    offsets.update({"model_off%d_high_mv" % k: value * 1e3 for k, value in enumerate(params.offsets_high_v, 1) if k > 1})
    return converter.convert(params, [vin for _, vin in levels]), offsets


# ---- figures ----

def edge_steps(found, time):
    """The longest steps into and out of the CLK source edges; a longer one than the guard allows
    fails the run, since the record would then not be trusted there."""
    edges = clock_edges(time[-1])
    step_in = adc_figures.largest_step_near(time, edges, 0.5e-9, 0.0)
    step_out = adc_figures.largest_step_near(time, edges, 0.0, 1e-9)
    if step_in > STEP_INTO_EDGE * 1.001 or step_out > STEP_OUT_OF_EDGE * 1.001:
        raise measure.MeasureError("the record steps %.3g ns into and %.3g ns out of a CLK edge"
                                   % (step_in * 1e9, step_out * 1e9))
    found["edge_step_in_ps"] = step_in * 1e12
    found["edge_step_out_ps"] = step_out * 1e12


def points_figures(found, time, wave, vdd, cal):
    """Accepted time points per phase (median over periods) of calibration and level periods."""
    phases = ("high", "conversion", "idle")
    counts = adc_figures.phase_points(time, wave["v(clk)"], wave["v(done)"], vdd, cal["reset"], cal["cal_done"])
    for name, value in zip(phases, adc_figures.median_points(counts, "calibration")):
        found["points_cal_%s" % name] = value
    counts = adc_figures.phase_points(time, wave["v(clk)"], wave["v(done)"], vdd, cal["cal_done"], time[-1])
    for name, value in zip(phases, adc_figures.median_points(counts, "level")):
        found["points_level_%s" % name] = value


def main():
    env = os.environ
    signoff = signoff_environment("adc")
    folder, vdd, vref = signoff.folder, signoff.vdd, signoff.vref
    try:
        reltol = float(env.get("ITASO_ADC_RELTOL") or RELTOL)
    except ValueError:
        sys.exit("adc: ITASO_ADC_RELTOL is not a number")
    levels = adc_figures.read_levels(os.path.join(ROOT, "tests/cases/levels.txt"))

    started = clock.time()
    found = {}
    try:
        run = Transient(folder, env, levels, reltol)
        cal_done, logic = run.to_cal_done()
        expected = rise(cal_done_rise())
        if not expected < cal_done < expected + PERIOD / 2:
            raise measure.MeasureError("CAL_DONE rose at %.6g s, not on the logic's %dth clock after reset"
                                       % (cal_done, CAL_CLOCKS))
        trims = [sum(logic["t%d_%d" % (k, b)] << b for b in range(4)) for k in range(1, 7)]
        found["cal_done_minutes"] = (clock.time() - started) / 60

        # the model's block runs side by side with the levels
        with ThreadPoolExecutor(1) as pool:
            model_job = pool.submit(agreement, os.path.join(folder, "model"), levels, trims, vdd, vref,
                                    signoff.temp, signoff.header, signoff.netlist)
            run.finish()
            found["transient_minutes"] = (clock.time() - started) / 60
            model_codes, model_offsets = model_job.result()
    except (measure.MeasureError, SessionError, SearchError, RuntimeError, model_params.ParameterError,
            converter.ModelError, wiring.WiringError, subprocess.CalledProcessError) as error:
        sys.exit("adc: %s" % error)
    found["sim_minutes"] = (clock.time() - started) / 60

    try:
        time, wave = measure.read_wrdata(os.path.join(folder, "waves.txt"), adc_figures.vectors())
        cal = adc_figures.calibration(time, wave, vdd)
        level_found, table = adc_figures.figures_and_table(time, wave, vdd, vref, levels, run.samples)
        found.update(level_found)
        found["logic_moves_after_cal_done"] = adc_figures.logic_moves(time, wave, vdd, cal["cal_done"])
        if found["logic_moves_after_cal_done"]:
            raise measure.MeasureError("%d of the logic's outputs moved after CAL_DONE"
                                       % found["logic_moves_after_cal_done"])
        found["points"] = len(time)
        points_figures(found, time, wave, vdd, cal)
        edge_steps(found, time)
        if [found["trim%d" % k] for k in range(1, 7)] != trims:
            raise measure.MeasureError("the trims at the pause differ from those at the end")
        agree, codes = adc_figures.model_agreement(levels, found, model_codes)
    except measure.MeasureError as error:
        sys.exit("adc: %s" % error)
    found.update(codes)
    found.update(model_offsets)
    found["model_agree_lsb"] = agree
    found["reltol"] = reltol
    for name, value in found.items():
        print("%s = %s" % (name, ("%.6g" % value) if isinstance(value, float) else value))
    for line in table:
        print(line)
    print("note: model codes that differ from the transistors' (level: transistor/model): %s"
          % adc_figures.differing(levels, found, codes))


if __name__ == "__main__":
    main()
