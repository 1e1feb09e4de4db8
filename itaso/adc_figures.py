"""Figures of the whole-converter transient: calibration, then one conversion for each level.

A record is one transient's traces, from reset through CAL_DONE and every level.
"""

import numpy as np

from itaso import measure
from itaso.measure import MeasureError

SLICES = 6
BITS = 6
TRIM_BITS = 4


def vectors():
    """The traces the adc decks write, in this order."""
    names = ["v(clk)", "v(rst_n)", "v(caldone)", "v(done)", "v(cal)"]
    names += ["v(tap%d)" % bit for bit in range(BITS)]
    names += ["v(dout%d)" % bit for bit in range(BITS)]
    names += ["v(xdut.xs%d.dr)" % k for k in range(1, SLICES + 1)]
    names += ["v(xdut.stb%d)" % k for k in range(1, SLICES + 1)]
    names += ["v(xdut.stb)", "v(xdut.en)", "v(xdut.cnv)"]
    names += ["v(xdut.dl%d)" % k for k in range(1, SLICES + 1)]
    names += ["v(t%d_%d)" % (k, b) for k in range(1, SLICES + 1) for b in range(TRIM_BITS)]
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
READ_DELAY = 20e-9


def calibration(time, wave, vdd):
    """Reset release, CAL_DONE, cal_clocks and the calibration's sampling edges and DONEs.

    cal_clocks counts the CLK rising edges after reset release up to CAL_DONE; the calibration's
    conversions are those whose sampling edge lies between reset release and CAL_DONE.
    """
    half = vdd / 2
    resets = measure.crossings(time, wave["v(rst_n)"], half, "rise")
    if not len(resets):
        raise MeasureError("RST_N never rises")
    reset = float(resets[0])
    dones = measure.crossings(time, wave["v(caldone)"], half, "rise")
    dones = dones[dones > reset]
    if not len(dones):
        raise MeasureError("CAL_DONE never rises after reset")
    cal_done = float(dones[0])
    rises = measure.crossings(time, wave["v(clk)"], half, "rise")
    pairs = measure.conversions(time, wave["v(clk)"], wave["v(done)"], vdd, reset, cal_done)
    return {"reset": reset, "cal_done": cal_done,
            "cal_clocks": int(np.sum((rises > reset) & (rises <= cal_done))), "pairs": pairs}


def trims_at(time, wave, vdd, when):
    """The six trim codes on the trim lines at `when` (1 = MSB slice first)."""
    return [sum(measure.logic_level(measure.value_at(time, wave["v(t%d_%d)" % (k, b)], when), vdd) << b
                for b in range(TRIM_BITS)) for k in range(1, SLICES + 1)]


# the logic's outputs, which must hold from CAL_DONE to the record's end
LOGIC_OUTPUTS = ["v(cal)"] + ["v(tap%d)" % bit for bit in range(BITS)] + \
    ["v(t%d_%d)" % (k, b) for k in range(1, SLICES + 1) for b in range(TRIM_BITS)] + ["v(caldone)"]
# time for the logic's buffers to settle after CAL_DONE's crossing
LOGIC_SETTLE = 10e-9


def logic_moves(time, wave, vdd, cal_done, settle=LOGIC_SETTLE):
    """How many of the logic's outputs leave their logic level after CAL_DONE + settle.

    Each output's level is taken at cal_done + settle (a voltage between the rails' 30 % and 70 %
    there is an error); it has moved if it later leaves that level's band (below 30 % of VDD for
    a 0, above 70 % for a 1). CAL_DONE itself must be 1 there.
    """
    start = cal_done + settle
    if start >= time[-1]:
        raise MeasureError("the record ends before CAL_DONE has settled")
    after = time >= start
    moved = 0
    for name in LOGIC_OUTPUTS:
        if name not in wave:
            raise MeasureError("the record has no %s" % name)
        trace = wave[name]
        level = measure.logic_level(measure.value_at(time, trace, start), vdd)
        if name == "v(caldone)" and level != 1:
            raise MeasureError("CAL_DONE is low %.3g ns after it rose" % (settle * 1e9))
        later = trace[after]
        moved += bool(np.any(later < 0.7 * vdd) if level else np.any(later > 0.3 * vdd))
    return moved


def level_figures(time, wave, vdd, vref, levels, sample_times, read_delay=READ_DELAY,
                  read_before=READ_BEFORE, read_after=READ_AFTER):
    """Each level's conversion in one record, judged as the calibration logic would see it.

    levels are (code, vin) pairs and sample_times each one's nominal sampling edge (CLK falling).
    A level is read read_delay after its DONE, then read_before ahead of the next CLK rising
    crossing, when the calibration logic samples it, and read_after past that crossing, which
    must come before the next output strobe (STB rising), the first thing that may change DOUT.
    The level's code is the one read before the edge. Its period runs from the CLK rising edge
    before its sampling edge to the one after it; power is averaged over that period and the
    supply current over its CLK-high part. Each slice's decision is judged from the sampling edge
    to the first edge that clears DR (measure.window_end), and listed under "slices". Returns one
    dict a level, in the given order.
    """
    if len(levels) != len(sample_times):
        raise MeasureError("one sampling edge per level")
    missing = [name for name in vectors() if name.startswith("v(") and name not in wave]
    if missing:
        raise MeasureError("the record has no %s" % " ".join(missing))
    half = vdd / 2
    clk = wave["v(clk)"]
    bits = [wave["v(dout%d)" % bit] for bit in range(BITS)]
    falls = measure.crossings(time, clk, half, "fall")
    rises = measure.crossings(time, clk, half, "rise")
    dones = measure.crossings(time, wave["v(done)"], half, "rise")
    output_strobes = measure.crossings(time, wave["v(xdut.stb)"], half, "rise")
    decisions = [wave["v(xdut.xs%d.dr)" % k] for k in range(1, SLICES + 1)]
    strobes = [wave["v(xdut.stb%d)" % k] for k in range(1, SLICES + 1)]
    latches = [wave["v(xdut.dl%d)" % k] for k in range(1, SLICES + 1)]
    en, cnv = wave["v(xdut.en)"], wave["v(xdut.cnv)"]
    supply = -wave["i(vdd)"]
    reference = -wave["i(vrefs)"]
    found = []
    for (code, vin), nominal in zip(levels, sample_times):
        fall = nearest(falls, nominal, "sampling edge")
        if abs(fall - nominal) > 50e-9:
            raise MeasureError("no sampling edge near %.4g s" % nominal)
        before = rises[rises < fall]
        after = rises[rises > fall]
        if not len(before) or not len(after):
            raise MeasureError("the conversion at %.4g s lacks a whole clock period" % fall)
        start, edge = float(before[-1]), float(after[0])
        done = dones[(dones > fall) & (dones < edge)]
        if not len(done):
            raise MeasureError("the conversion at %.4g s has no DONE" % fall)
        done = float(done[0])
        later_strobes = output_strobes[output_strobes > done]
        if len(later_strobes) and later_strobes[0] <= edge + read_after:
            raise MeasureError("the output strobe at %.6g s comes before the read %.3g ns after the CLK"
                               " rising edge at %.6g s" % (later_strobes[0], read_after * 1e9, edge))
        if done + read_delay >= edge - read_before:
            raise MeasureError("DONE at %.6g s leaves no read before the CLK rising edge" % done)
        expected = measure.ideal_code(vin, vref, BITS)
        if expected != code:
            raise MeasureError("level %g V is not in code %d" % (vin, code))
        inside = output_strobes[(output_strobes > fall) & (output_strobes <= done)]
        if not len(inside):
            raise MeasureError("no output strobe between the sampling edge at %.4g s and DONE" % fall)
        end = measure.window_end(time, en, cnv, vdd, fall)
        if end > edge:
            raise MeasureError("the decision window after %.6g s runs past the next CLK rising edge" % fall)
        slices = measure.slice_decisions(time, decisions, strobes, latches, vdd, fall, end)
        margin, ripple = measure.strobe_margin(time, decisions, strobes, vdd, [(fall, end)])
        at_done = measure.code_at(time, bits, done + read_delay, vdd)
        at_read = measure.code_at(time, bits, edge - read_before, vdd)
        after_edge = measure.code_at(time, bits, edge + read_after, vdd)
        found.append({
            "code": code, "expected": expected, "fall": fall, "done": done, "edge": edge,
            "at_done": at_done, "at_read": at_read, "after_edge": after_edge,
            "latency": done - fall, "margin": margin, "ripple": ripple, "end": end, "slices": slices,
            "power": measure.average_power(time, supply, vdd, start, edge),
            "vref_power": measure.average_power(time, reference, vref, start, edge),
            "track": measure.average_power(time, supply, 1.0, start, fall),
        })
    return found


def phase_points(time, clk, done, vdd, start, stop):
    """Accepted time points in each phase of every whole CLK period that starts in [start, stop).

    A period runs from a CLK rising crossing to the next; its phases are CLK high (rising to
    falling crossing), the conversion (falling crossing to DONE rising) and idle (DONE to the next
    rising crossing). Returns a list of (high, conversion, idle) counts, one a period.
    """
    half = vdd / 2
    rises = measure.crossings(time, clk, half, "rise")
    falls = measure.crossings(time, clk, half, "fall")
    dones = measure.crossings(time, done, half, "rise")
    counts = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        if not start <= rise < stop:
            continue
        fall = falls[(falls > rise) & (falls < next_rise)]
        if not len(fall):
            raise MeasureError("no CLK falling edge in the period from %.6g s" % rise)
        fall = fall[0]
        finish = dones[(dones > fall) & (dones < next_rise)]
        if not len(finish):
            raise MeasureError("no DONE in the period from %.6g s" % rise)
        finish = finish[0]

        def count(a, b):
            return int(np.sum((time >= a) & (time < b)))
        counts.append((count(rise, fall), count(fall, finish), count(finish, next_rise)))
    return counts


def largest_step_near(time, edges, before, after):
    """The longest accepted step that overlaps [edge - before, edge + after] for any edge that
    the record spans; 0 if it spans none."""
    steps = np.diff(time)
    worst = 0.0
    for edge in edges:
        if edge - before < time[0] or edge + after > time[-1]:
            continue
        overlapping = (time[1:] > edge - before) & (time[:-1] < edge + after)
        if not np.any(overlapping):
            raise MeasureError("no time step near the edge at %.6g s" % edge)
        worst = max(worst, float(steps[overlapping].max()))
    return worst


def median_points(counts, what):
    """The median count of each phase over periods, as whole numbers."""
    if not counts:
        raise MeasureError("no whole %s periods to count points in" % what)
    return [int(round(float(np.median([period[phase] for period in counts])))) for phase in range(3)]


def combine(time, wave, cal, ordered, vdd, levels):
    """One run's figures from its record, calibration(...) and level_figures(...) of every level
    in the levels' order. The trims are read at the record's end."""
    if len(ordered) != len(levels):
        raise MeasureError("%d level results for %d levels" % (len(ordered), len(levels)))
    found = {"cal_clocks": cal["cal_clocks"]}
    for k, code in enumerate(trims_at(time, wave, vdd, time[-1]), 1):
        found["trim%d" % k] = code

    latencies = [done - fall for fall, done in cal["pairs"]] + [r["latency"] for r in ordered]
    found["latency_ns"] = max(latencies) * 1e9
    found["code_err_lsb"] = max(abs(r["at_read"] - r["expected"]) for r in ordered)
    found["dout_hold_errors"] = sum(r["at_done"] != r["at_read"] or r["at_done"] != r["after_edge"]
                                    for r in ordered)
    margins = [r["margin"] for r in ordered if np.isfinite(r["margin"])]
    found["strobe_margin_ns"] = (min(margins) if margins else float("inf")) * 1e9
    found["ripple_ns"] = max(r["ripple"] for r in ordered) * 1e9
    found["power_uw"] = float(np.mean([r["power"] for r in ordered])) * 1e6
    found["vref_uw"] = float(np.mean([r["vref_power"] for r in ordered])) * 1e6
    found["track_ua"] = float(np.mean([r["track"] for r in ordered])) * 1e6
    for r in ordered:
        name = "%02d" % r["code"]
        found["code_" + name] = r["at_read"]
        found["hold_%s_done" % name] = r["at_done"]
        found["hold_%s_after" % name] = r["after_edge"]
        found["latency_%s_ns" % name] = r["latency"] * 1e9
        if np.isfinite(r["margin"]):
            found["margin_%s_ns" % name] = r["margin"] * 1e9
        found["power_%s_uw" % name] = r["power"] * 1e6
    # each slice's least margin over the levels, and how many decisions came after their strobe
    for k in range(1, SLICES + 1):
        margins = [r["slices"][k - 1]["margin"] for r in ordered if r["slices"][k - 1]["margin"] is not None]
        if margins:
            found["margin_s%d_ns" % k] = min(margins) * 1e9
    found["late_decisions"] = sum(s["margin"] is not None and s["margin"] < 0
                                  for r in ordered for s in r["slices"])
    # the slices' latches against the word read (slice 1 is DOUT5)
    found["latch_word_errors"] = sum(sum(s["bit"] << (SLICES - k) for k, s in enumerate(r["slices"], 1)) != r["at_read"]
                                     for r in ordered)
    return found


def decision_table(ordered):
    """Lines for the log, one a conversion: each slice's strobe margin in ns ('-' where DR doesn't
    cross in the window), its latched bit and DR at the window's end in volts. No line holds '=',
    so none reads as a figure."""
    lines = ["note: decisions a level, slices 1 to 6: margin ns (strobe - last DR crossing, '-' for none),"
             " latched bit, DR V at the window's end (EN-off or CNV fall less %.3g ns)" % (measure.CLEAR_GUARD * 1e9)]
    for r in ordered:
        cells = []
        for k, s in enumerate(r["slices"], 1):
            margin = "-" if s["margin"] is None else "%+.1f" % (s["margin"] * 1e9)
            late = "*" if s["margin"] is not None and s["margin"] < 0 else " "
            cells.append("s%d %6s%s %d %.2f" % (k, margin, late, s["bit"], s["dr"]))
        lines.append("note: code %02d read %02d | %s" % (r["code"], r["at_read"], " | ".join(cells)))
    return lines


def figures_and_table(time, wave, vdd, vref, levels, sample_times, **reads):
    """All the figures of one record that holds both the calibration and every level, and the
    decision table's lines."""
    cal = calibration(time, wave, vdd)
    if cal["cal_done"] > sample_times[0] - 0.5e-6:
        raise MeasureError("calibration still running at the first level (CAL_DONE at %.3g s)" % cal["cal_done"])
    results = level_figures(time, wave, vdd, vref, levels, sample_times, **reads)
    return combine(time, wave, cal, results, vdd, levels), decision_table(results)


def figures(time, wave, vdd, vref, levels, sample_times, **reads):
    """All the figures of one record that holds both the calibration and every level."""
    return figures_and_table(time, wave, vdd, vref, levels, sample_times, **reads)[0]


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


def differing(levels, found, codes):
    """The levels whose model code differs from the transistors', as 'level:transistor/model'."""
    pairs = ["%d:%d/%d" % (code, found["code_%02d" % code], codes["model_code_%02d" % code])
             for code, _ in levels if found["code_%02d" % code] != codes["model_code_%02d" % code]]
    return " ".join(pairs) if pairs else "none"
