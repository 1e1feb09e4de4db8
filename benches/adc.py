#!/usr/bin/env python3
"""adc bench: the whole converter from reset, its calibration, then the 16 code-centre levels.

Run by signoff as a command bench (once per corner) from the project root; it writes its decks
into $SIGNOFF_DIR, builds the calibration logic there with iverilog and runs ngspice.

The calibration transient runs from reset through CAL_DONE and the first levels, with the logic
in Icarus. When CAL_DONE rises it pauses; the other levels then run in transients of their own
side by side, each with the trims and control levels that the calibration left as DC inputs of
the same kit buffers, and each starting with a conversion of the level before its first one,
so that every level converts after the conversion it follows in the one long transient. The
model's block runs for the agreement row start at the same pause. ITASO_ADC_SINGLE=1 runs every
level in the calibration transient instead, for a comparison with the split run.
"""

import os
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso import adc_figures, measure, model_params, wiring  # noqa: E402
from itaso.offset_search import SearchError, read_value  # noqa: E402
from itaso.session import Ngspice, SessionError, signoff_environment, start_large  # noqa: E402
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
FIRST_LEVELS = 6            # levels converted in the calibration transient
CHUNKS = [(6, 10), (11, 15)]  # the other levels, by index, in transients of their own
# Breakpoints ahead of each CLK source edge, so that the steps leading into the edge are short.
# After an idle step of up to 200 ns, the first step after the edge's own breakpoint (0.35 ns at
# ff_hot) let all six output flip-flops settle flipped while nothing drove them, and the error
# estimate, spanning the long step before, passed it (doc/failures.md, the word lost at the clock
# edge).
GUARD = (-4e-9, -2e-9, -1e-9, -0.5e-9, -0.25e-9)
STEP_INTO_EDGE = 0.25e-9    # the longest step of the last 0.5 ns before a CLK source edge
STEP_OUT_OF_EDGE = 0.6e-9   # the longest step of the first 1 ns after it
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


def deck(env, points, logic, title, stop):
    """Deck text of one whole-converter transient.

    logic: None for the calibration logic in Icarus (benches/cal_logic.inc), else a dict of the
    logic's output levels (0 or 1 by net name) held as DC inputs of the same kit buffers.
    """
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
        "* XSPICE devices force trtol = 1 wherever they are, so every transient of the bench sets it",
        ".option reltol=1e-3 klu trtol=1",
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
    ]
    if logic is None:
        lines += [
            "* calibration logic in Icarus, its outputs through kit buffers",
            ".include %s" % os.path.join(ROOT, "benches/cal_logic.inc"),
            "XLOGIC clk rst_n doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 cal tap0 tap1 tap2 tap3 tap4 tap5",
            "+ %s caldone vddl 0 cal_logic" % trims,
        ]
    else:
        lines.append("* the logic's outputs as the calibration left them, through the same kit buffers")
        for net in LOGIC_NETS:
            lines += ["VL_%s l_%s 0 %g" % (net, net, vdd if logic[net] else 0.0),
                      "XL_%s l_%s 0 0 vddl vddl %s sky130_fd_sc_hd__buf_2" % (net, net, net)]
    lines += [
        "",
        "XDUT vin vref clk cal tap0 tap1 tap2 tap3 tap4 tap5 %s" % trims,
        "+ dout0 dout1 dout2 dout3 dout4 dout5 done vdd 0 itaso",
        "",
        "* the logic's input cells load DOUT",
    ] + ["XBD%d dout%d 0 0 vddl vddl doutb%d sky130_fd_sc_hd__buf_2" % (bit, bit, bit) for bit in range(6)]
    if logic is not None:
        # the op point of a flip-flop is any of its states: start each output at 0
        lines += ["", ".nodeset " + " ".join("v(xdut.xlatches.xf%d.m)=0 v(xdut.xlatches.xf%d.s)=%g"
                                               % (bit, bit, vdd) for bit in range(6))]
    lines += [".end"]
    return "\n".join(lines) + "\n"


def write_start_file(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def write_data(names, path):
    return "set wr_singlescale\nset wr_vecnames\nwrdata %s %s" % (path, " ".join(names))


# ---- the calibration transient ----

class CalibrationRun:
    """The calibration transient in an ngspice session: it pauses when CAL_DONE rises."""

    def __init__(self, folder, env, levels, count):
        self.folder = folder
        self.vdd = float(env["SIGNOFF_VDD"])
        # every level's input step is in the deck, so that the record up to any level is the same
        # whichever level the transient ends with
        every = calibration_samples(len(levels))
        self.samples = every[:count]
        self.stop = self.samples[-1] + PERIOD / 2 + TAIL
        self.limit = rise(cal_done_rise() - CAL_CLOCKS + CAL_CLOCKS_MAX + 1)
        later = list(zip(every[1:], [vin for _, vin in levels[1:]]))
        with open(os.path.join(folder, "adc.sp"), "w") as handle:
            handle.write(deck(env, input_points(levels[0][1], later), None, "calibration and the first levels",
                              max(self.stop, self.limit)))
        subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "cal_ctrl.vvp"),
                        os.path.join(ROOT, "rtl/cal_ctrl.sv")], check=True)
        write_start_file(folder)
        self.session = Ngspice("adc.sp", folder, log="adc.log")

    def to_cal_done(self):
        """Run until CAL_DONE has risen and the logic's outputs have settled; their levels by net."""
        saved = adc_figures.vectors() + ["v(%s)" % net for net in LOGIC_NETS
                                         if "v(%s)" % net not in adc_figures.vectors()]
        text = self.session.run("save %s\nstop when v(caldone) > %g\ntran 1n %.9g 0 200n\n"
                                "let tlast = time[length(time) - 1]\nprint tlast"
                                % (" ".join(saved), self.vdd / 2, max(self.stop, self.limit)))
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


# ---- the level transients ----

def level_schedule(levels, first, last):
    """Sampling edges of a level transient: the warm-up conversion of level first - 1, then
    levels first..last, one a clock period from the transient's first CLK rising edge, then the
    level after the last, if there is one, whose input step comes before the last level's read."""
    count = last - first + 2 + (1 if last + 1 < len(levels) else 0)
    return [rise(index) + PERIOD / 2 for index in range(count)]


def run_levels(folder, env, levels, first, last, logic):
    """One level transient in its own folder; the folder, or an exception if ngspice failed."""
    samples = level_schedule(levels, first, last)
    vins = [vin for _, vin in levels[first - 1:first - 1 + len(samples)]]
    points = input_points(vins[0], list(zip(samples[1:], vins[1:])))
    os.makedirs(folder, exist_ok=True)
    write_start_file(folder)
    measured = samples[1:last - first + 2]
    stop = measured[-1] + PERIOD / 2 + TAIL
    with open(os.path.join(folder, "levels.sp"), "w") as handle:
        text = deck(env, points, logic, "levels %d to %d after level %d" % (first, last, first - 1), stop)
        control = ".control\nsave %s\ntran 1n %.9g 0 200n\n%s\n.endc\n" % (
            " ".join(adc_figures.vectors()), stop, write_data(adc_figures.vectors(), "waves.txt"))
        handle.write(text[:-len(".end\n")] + control + ".end\n")
    with open(os.path.join(folder, "levels.log"), "w") as log:
        process = start_large(["ngspice", "-b", "levels.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        started = clock.time()
        code = process.wait()
    check_log(os.path.join(folder, "levels.log"), code)
    return measured, (clock.time() - started) / 60


def check_log(path, code):
    with open(path) as handle:
        text = handle.read()
    if code != 0 or "simulation(s) aborted" in text or "\nError" in text:
        sys.stdout.write(text[-4000:])
        raise RuntimeError("ngspice failed on %s (exit %d)" % (path, code))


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

def record(folder):
    return measure.read_wrdata(os.path.join(folder, "waves.txt"), adc_figures.vectors())


def edge_steps(found, records):
    """The longest steps into and out of the CLK source edges; a longer one than the guard allows
    fails the run, since the record would then not be trusted there."""
    into = out = 0.0
    for name, time in records:
        edges = clock_edges(time[-1])
        step_in = adc_figures.largest_step_near(time, edges, 0.5e-9, 0.0)
        step_out = adc_figures.largest_step_near(time, edges, 0.0, 1e-9)
        if step_in > STEP_INTO_EDGE * 1.001 or step_out > STEP_OUT_OF_EDGE * 1.001:
            raise measure.MeasureError("the %s record steps %.3g ns into and %.3g ns out of a CLK edge"
                                       % (name, step_in * 1e9, step_out * 1e9))
        into, out = max(into, step_in), max(out, step_out)
    found["edge_step_in_ps"] = into * 1e12
    found["edge_step_out_ps"] = out * 1e12


def points_figures(found, cal_record, level_records, vdd):
    """Accepted time points per phase (median over periods) of calibration and level periods."""
    time, wave, cal = cal_record
    counts = adc_figures.phase_points(time, wave["v(clk)"], wave["v(done)"], vdd, cal["reset"], cal["cal_done"])
    for name, value in zip(("high", "conversion", "idle"), adc_figures.median_points(counts, "calibration")):
        found["points_cal_%s" % name] = value
    counts = []
    for level_time, level_wave, results, _ in level_records:
        for result in results:
            counts += adc_figures.phase_points(level_time, level_wave["v(clk)"], level_wave["v(done)"], vdd,
                                               result["fall"] - PERIOD / 2 - 50e-9, result["fall"])
    for name, value in zip(("high", "conversion", "idle"), adc_figures.median_points(counts, "level")):
        found["points_level_%s" % name] = value


def main():
    env = os.environ
    signoff = signoff_environment("adc")
    folder, vdd, vref = signoff.folder, signoff.vdd, signoff.vref
    single = env.get("ITASO_ADC_SINGLE") == "1"
    levels = adc_figures.read_levels(os.path.join(ROOT, "tests/cases/levels.txt"))
    first_count = len(levels) if single else FIRST_LEVELS
    chunks = [] if single else CHUNKS
    if sorted(sum([list(range(a, b + 1)) for a, b in chunks], list(range(first_count)))) != list(range(len(levels))):
        sys.exit("adc: the level chunks do not cover the %d levels once each" % len(levels))

    started = clock.time()
    found = {}
    try:
        cal_run = CalibrationRun(folder, env, levels, first_count)
        cal_done, logic = cal_run.to_cal_done()
        expected = rise(cal_done_rise())
        if not expected < cal_done < expected + PERIOD / 2:
            raise measure.MeasureError("CAL_DONE rose at %.6g s, not on the logic's %dth clock after reset"
                                       % (cal_done, CAL_CLOCKS))
        trims = [sum(logic["t%d_%d" % (k, b)] << b for b in range(4)) for k in range(1, 7)]
        cal_minutes = (clock.time() - started) / 60

        # the other levels and the model side by side with the end of the calibration transient
        with ThreadPoolExecutor(len(chunks) + 1) as pool:
            level_jobs = [pool.submit(run_levels, os.path.join(folder, "levels%d" % index), env, levels, a, b, logic)
                          for index, (a, b) in enumerate(chunks, 1)]
            model_job = pool.submit(agreement, os.path.join(folder, "model"), levels, trims, vdd, vref,
                                    signoff.temp, signoff.header, signoff.netlist)
            cal_run.finish()
            found["sim_minutes_cal"] = (clock.time() - started) / 60
            level_runs = [job.result() for job in level_jobs]
            model_codes, model_offsets = model_job.result()
    except (measure.MeasureError, SessionError, SearchError, RuntimeError, model_params.ParameterError,
            converter.ModelError, wiring.WiringError, subprocess.CalledProcessError) as error:
        sys.exit("adc: %s" % error)
    found["sim_minutes"] = (clock.time() - started) / 60
    found["cal_done_minutes"] = cal_minutes

    try:
        time, wave = record(folder)
        cal = adc_figures.calibration(time, wave, vdd)
        samples = calibration_samples(first_count)
        first_results = adc_figures.level_figures(time, wave, vdd, vref, levels[:first_count], samples)
        level_records = [(time, wave, first_results, list(range(first_count)))]
        for index, ((a, b), (chunk_samples, minutes)) in enumerate(zip(chunks, level_runs), 1):
            chunk_time, chunk_wave = record(os.path.join(folder, "levels%d" % index))
            results = adc_figures.level_figures(chunk_time, chunk_wave, vdd, vref, levels[a:b + 1], chunk_samples)
            level_records.append((chunk_time, chunk_wave, results, list(range(a, b + 1))))
            found["sim_minutes_levels%d" % index] = minutes
            found["points_levels%d" % index] = len(chunk_time)
        found.update(adc_figures.combine((time, wave, cal), level_records, vdd, levels))
        found["points_cal"] = len(time)
        points_figures(found, (time, wave, cal), level_records, vdd)
        edge_steps(found, [("calibration", time)] + [("levels%d" % index, entry[0])
                                                     for index, entry in enumerate(level_records[1:], 1)])
        if [found["trim%d" % k] for k in range(1, 7)] != trims:
            raise measure.MeasureError("the trims at the pause differ from those at the end")
        agree, codes = adc_figures.model_agreement(levels, found, model_codes)
    except measure.MeasureError as error:
        sys.exit("adc: %s" % error)
    found.update(codes)
    found.update(model_offsets)
    found["model_agree_lsb"] = agree
    found["split"] = 0 if single else 1
    for name, value in found.items():
        print("%s = %s" % (name, ("%.6g" % value) if isinstance(value, float) else value))
    print("note: model codes that differ from the transistors' (level: transistor/model): %s"
          % adc_figures.differing(levels, found, codes))


if __name__ == "__main__":
    main()
