"""Figures of the whole-converter transient: calibration, then one conversion for each level."""

import numpy as np

from itaso import measure
from itaso.measure import MeasureError

SLICES = 6
BITS = 6


def vectors():
    """The traces the adc deck writes, in this order."""
    names = ["v(clk)", "v(rst_n)", "v(caldone)", "v(done)"]
    names += ["v(dout%d)" % bit for bit in range(BITS)]
    names += ["v(xdut.xs%d.dr)" % k for k in range(1, SLICES + 1)]
    names += ["v(xdut.stb%d)" % k for k in range(1, SLICES + 1)]
    names += ["v(xdut.stb)"]
    names += ["v(t%d_%d)" % (k, b) for k in range(1, SLICES + 1) for b in range(4)]
    names += ["i(vdd)", "i(vrefs)"]
    return names


def read_levels(path):
    """(code, vin) pairs of the levels file; comments start with '#'."""
    levels = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#")[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError("%s line %d: expected 'code vin'" % (path, number))
            try:
                levels.append((int(fields[0]), float(fields[1])))
            except ValueError:
                raise MeasureError("%s line %d: not a number" % (path, number))
    if not levels:
        raise MeasureError("%s lists no levels" % path)
    return levels


def nearest(times, when, what):
    if not len(times):
        raise MeasureError("no %s" % what)
    index = int(np.argmin(np.abs(times - when)))
    return float(times[index])


# reads around the CLK rising edge that follows a conversion (DR-3, DR-18): just before it, and
# after it once CNV and STB have fallen and the output flip-flops' masters have opened (STB falls
# 2.7 to 4.3 ns after the crossing and the masters open up to 7.6 ns after it in the latch_hold
# bench at ff_hot and ss_cold), all of which a read at + 2 ns would come before
READ_BEFORE = 2e-9
READ_AFTER = 20e-9


def figures(time, wave, vdd, vref, levels, sample_times, read_delay=20e-9,
            read_before=READ_BEFORE, read_after=READ_AFTER):
    """All the adc bench's figures.

    levels are (code, vin) pairs; sample_times the nominal sampling edge (CLK falling) of each
    level's conversion, in the same order. A level is read just after its DONE, then read_before
    ahead of the next CLK rising crossing, when the calibration logic samples it, and read_after
    past that crossing, which must come before the next output strobe (STB rising), the first
    thing that may change DOUT. dout_hold_errors counts the levels whose word at DONE differs from
    either later read; the level's code is the one read before the edge.
    """
    if len(levels) != len(sample_times):
        raise MeasureError("one sampling edge per level")
    half = vdd / 2
    clk = wave["v(clk)"]
    bits = [wave["v(dout%d)" % bit] for bit in range(BITS)]
    found = {}

    # calibration
    resets = measure.crossings(time, wave["v(rst_n)"], half, "rise")
    if not len(resets):
        raise MeasureError("RST_N never rises")
    reset = float(resets[0])
    dones = measure.crossings(time, wave["v(caldone)"], half, "rise")
    dones = dones[dones > reset]
    if not len(dones):
        raise MeasureError("CAL_DONE never rises after reset")
    cal_done = float(dones[0])
    if cal_done > sample_times[0] - 0.5e-6:
        raise MeasureError("calibration still running at the first level (CAL_DONE at %.3g s)" % cal_done)
    rises = measure.crossings(time, clk, half, "rise")
    found["cal_clocks"] = int(np.sum((rises > reset) & (rises <= cal_done)))

    # every conversion after reset
    pairs = measure.conversions(time, clk, wave["v(done)"], vdd, reset, time[-1])
    found["latency_ns"] = measure.worst_latency(pairs) * 1e9

    # the levels
    falls = measure.crossings(time, clk, half, "fall")
    output_strobes = measure.crossings(time, wave["v(xdut.stb)"], half, "rise")
    level_pairs = []
    errors, hold_errors = [], 0
    for (code, vin), nominal in zip(levels, sample_times):
        fall = nearest(falls, nominal, "sampling edge")
        if abs(fall - nominal) > 50e-9:
            raise MeasureError("no sampling edge near %.4g s" % nominal)
        pair = next((p for p in pairs if p[0] == fall), None)
        if pair is None:
            raise MeasureError("the conversion at %.4g s has no DONE" % fall)
        level_pairs.append(pair)
        after = rises[rises > fall]
        if not len(after):
            raise MeasureError("no CLK rising edge after the conversion at %.4g s" % fall)
        edge = float(after[0])
        later_strobes = output_strobes[output_strobes > pair[1]]
        if len(later_strobes) and later_strobes[0] <= edge + read_after:
            raise MeasureError("the output strobe at %.6g s comes before the read %.3g ns after the CLK"
                               " rising edge at %.6g s" % (later_strobes[0], read_after * 1e9, edge))
        if pair[1] + read_delay >= edge - read_before:
            raise MeasureError("DONE at %.6g s leaves no read before the CLK rising edge" % pair[1])
        at_done = measure.code_at(time, bits, pair[1] + read_delay, vdd)
        at_read = measure.code_at(time, bits, edge - read_before, vdd)
        after_edge = measure.code_at(time, bits, edge + read_after, vdd)
        hold_errors += at_done != at_read or at_done != after_edge
        expected = measure.ideal_code(vin, vref, BITS)
        if expected != code:
            raise MeasureError("level %g V is not in code %d" % (vin, code))
        errors.append(abs(at_read - expected))
        found["code_%02d" % code] = at_read
    found["code_err_lsb"] = max(errors)
    found["dout_hold_errors"] = hold_errors

    # ripple and strobes
    decisions = [wave["v(xdut.xs%d.dr)" % k] for k in range(1, SLICES + 1)]
    strobes = [wave["v(xdut.stb%d)" % k] for k in range(1, SLICES + 1)]
    windows = []
    for fall, done in level_pairs:
        inside = output_strobes[(output_strobes > fall) & (output_strobes <= done)]
        if not len(inside):
            raise MeasureError("no output strobe between the sampling edge at %.4g s and DONE" % fall)
        windows.append((fall, float(inside[0])))
    margin, ripple = measure.strobe_margin(time, decisions, strobes, vdd, windows)
    found["strobe_margin_ns"] = margin * 1e9
    found["ripple_ns"] = ripple * 1e9

    # power over whole periods of the level conversions, ladder off
    first_rise = float(rises[rises < level_pairs[0][0]][-1])
    start, stop = measure.whole_periods(time, clk, vdd, first_rise, len(levels))
    supply = -wave["i(vdd)"]
    found["power_uw"] = measure.average_power(time, supply, vdd, start, stop) * 1e6
    found["vref_uw"] = measure.average_power(time, -wave["i(vrefs)"], vref, start, stop) * 1e6
    high = [(float(r), float(falls[falls > r][0])) for r in rises if start <= r < stop]
    track = [measure.average_power(time, supply, 1.0, a, b) for a, b in high]
    found["track_ua"] = float(np.mean(track)) * 1e6

    # trim codes at the end
    for k in range(1, SLICES + 1):
        found["trim%d" % k] = sum(measure.logic_level(wave["v(t%d_%d)" % (k, b)][-1], vdd) << b for b in range(4))
    return found


def model_agreement(levels, found, model_codes):
    """Worst |model code - transistor code| over the levels, and each level's model code by name.

    found holds the transistor codes as code_CC; every level needs one, and one model code each.
    """
    if len(model_codes) != len(levels):
        raise MeasureError("%d model codes for %d levels" % (len(model_codes), len(levels)))
    codes, differences = {}, []
    for (code, _), model_code in zip(levels, model_codes):
        name = "code_%02d" % code
        if name not in found:
            raise MeasureError("no transistor code for level %d" % code)
        if not 0 <= int(model_code) < 2 ** BITS:
            raise MeasureError("model code %r is not a %d-bit code" % (model_code, BITS))
        codes["model_" + name] = int(model_code)
        differences.append(abs(int(model_code) - found[name]))
    return max(differences), codes
