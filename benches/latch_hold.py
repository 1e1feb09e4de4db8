"""latch_hold: the output flip-flops hold their word through the CLK rising edge (DR-18).

The real bias, timing and latches blocks; CLK through a kit buffer with 2 ns edges. DL1..DL6
come from the timing block's own CNV through a NAND2 of the code bit and CNV and an inverter
with the devices of slice_nand2 and slice_inv (cells/slice.spice), loaded by 10 fF like the
slice's DL. DOUT drives kit buffers plus 20 fF, as the calibration logic's inputs do. Line loads
are the timing bench's (benches/timing_seq.sp), REL1 like STB1, plus 0 or 100 fF on CNV and on STB.

Each code runs on its own, its DL gates, latches block and DOUT loads hanging on the timing
block's own CNV and STB.

Each run starts where the converter sits between DONE and the next CLK rising edge, for about
2.2 us in operation: the operating point with CLK low, so CNV, STB and DONE high and DL holding
the code. The flip-flops' masters are closed there and bistable, so until 0.07 ns a 1 kOhm
switch ties each master's storage node to its code bit (a defined start, released before the
edge). CLK then rises, and the run has a 20 ps step limit (checked on the saved points). The
first run of each load (code 63) goes on 11 ns past the crossing; the others end 1 ns
after its latest event (STB falling, a DL falling, the slaves closing, the masters opening), and
each run must have all of its own events at least 0.5 ns before its end. The word is read at the
start (the held word after DONE), 1 ns before the CLK rising crossing, 2 ns after it and at the
end; a bit between the logic levels reads as a word not held. 64 codes for each of the four
loads: one ngspice session a load (alter), the four side by side (at most MAX_SESSIONS at a
time, one thread each), each in its own subfolder of $SIGNOFF_DIR (load_cnv0_stb0 and so on)
with its deck, log and waveforms. The results are gathered in the order of LOADS, whichever
session ends first; a failed session or an unread run ends the bench, naming its load.

Figures: hold_errors (words at the start that differ from any later read, over all codes and
loads), start_errors (word at the start not its code: the start is not defined), codes, loads,
and hold_margin_ns: the least, over all codes and loads, of the time from flip-flop XF0's slave
closing to its master starting to open as STB falls (itaso.latch_figures.close_to_open: slave
nfet gate below 0.2 VDD and pfet gate above 0.8 VDD, master pfet gate below 0.8 VDD or nfet gate
above 0.2 VDD). It is read on the nets that the netlist connects to those gates, so it applies to
any clocking of the flip-flops; negative means that both pass gates conduct at once.
dl_to_close_ns is the least time from a 1-bit's DL falling through VDD/2 to its slave closing
(negative: DL falls before the slave has closed).
"""

import os
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from itaso import latch_figures, measure  # noqa: E402
from itaso.measure import MeasureError  # noqa: E402
from itaso.session import Ngspice, SessionError, signoff_environment  # noqa: E402

KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

CODES = 64
BITS = 6
GROUP = 1                 # codes a run
REAL = GROUP - 1          # the copy on the timing block's own CNV and STB
EDGE = 2e-9
T_PRESET = 0.02e-9        # the start switches open from here, fully by T_PRESET + 0.05 ns
T_EDGE = 0.1e-9           # CLK source starts rising (after the switches have opened)
STEP = 20e-12             # step limit of the whole run
AFTER = 11e-9             # first run of a load: length past the CLK source edge's middle
T_LONG = T_EDGE + EDGE / 2 + AFTER
SETTLE = 1e-9             # the other runs end this long after the first run's latest event
CLEAR = 0.5e-9            # every run's own events at least this long before its end
READ_BEFORE = 1e-9        # reads before and after the CLK rising crossing
READ_AFTER = 2e-9
LOADS = [(0, 0), (100, 0), (0, 100), (100, 100)]   # fF added on CNV and on STB
TINY = 1e-21              # "0 fF": ngspice wants a capacitor's value above zero
MAX_SESSIONS = 4          # ngspice sessions at a time, one a load, each on one thread


def suffix(slot):
    return "" if slot == REAL else "_s%d" % slot


def dl_bit(code, k):
    """DLk carries bit 6 - k of the code (DL1 is the MSB, DOUT5)."""
    return code >> (6 - k) & 1


def copy_lines(slot, nodes):
    """One copy: code bits, DL gates, latches, DOUT loads and start switches (levels altered)."""
    tag = suffix(slot)
    cnv, stb = "cnv", "stb"
    lines = ["* copy %d" % slot]
    for k in range(1, 7):
        lines += ["VB%d%s b%d%s 0 0" % (k, tag, k, tag),
                  "XQ%d%s dlb%d%s b%d%s %s vdd_s 0 lh_nand2" % (k, tag, k, tag, k, tag, cnv),
                  "XDL%d%s dl%d%s dlb%d%s vdd_s 0 lh_inv" % (k, tag, k, tag, k, tag),
                  "CDL%d%s dl%d%s 0 10f" % (k, tag, k, tag)]
    lines.append("XL%s %s %s %s vdd_l 0 latches" % (
        tag, " ".join("dl%d%s" % (k, tag) for k in range(1, 7)), stb,
        " ".join("dout%d%s" % (bit, tag) for bit in range(BITS))))
    for bit in range(BITS):
        lines += ["XO%d%s dout%d%s 0 0 vdd_k vdd_k o%d%s sky130_fd_sc_hd__buf_2" % (bit, tag, bit, tag, bit, tag),
                  "CO%d%s dout%d%s 0 20f" % (bit, tag, bit, tag),
                  "VLV%d%s lv%d%s 0 0" % (bit, tag, bit, tag),
                  "SPR%d%s xl%s.%s lv%d%s pre 0 lh_sw" % (bit, tag, tag, nodes[bit], bit, tag)]
    return lines


def code_commands(codes, vdd):
    """alter lines that give copy i the code codes[i]: the slices' bits and the start levels."""
    lines = []
    for slot, code in enumerate(codes):
        tag = suffix(slot)
        for k in range(1, 7):
            lines.append("alter @vb%d%s[dc] = %g" % (k, tag, vdd if dl_bit(code, k) else 0.0))
        for bit in range(BITS):
            lines.append("alter @vlv%d%s[dc] = %g" % (bit, tag, vdd if code >> bit & 1 else 0.0))
    return lines


def deck(header, netlist, nodes):
    """nodes[b]: flip-flop XFb's master storage node inside the latches block."""
    lines = [
        "latch_hold: output flip-flops hold their word through CLK rising (DR-18)",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % KIT_CELLS,
        "* logic levels need no 1e-4; KLU is faster here",
        ".option reltol=1e-3 klu",
        "",
        "* the slice's DL gate, the devices of slice_nand2 and slice_inv (cells/slice.spice)",
        ".subckt lh_nand2 Y A B VDD VSS",
        "XN1 Y A m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "XN2 m B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "XP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        ".ends lh_nand2",
        ".subckt lh_inv Y A VDD VSS",
        "XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        ".ends lh_inv",
        "",
        "* supplies, one a block as in the timing bench; the bench's own cells on vdd_k and vdd_s",
        "VDT vdd_t 0 {vdd}",
        "VDL vdd_l 0 {vdd}",
        "VDB vdd_b 0 {vdd}",
        "VDS vdd_s 0 {vdd}",
        "VDK vdd_k 0 {vdd}",
        "VR vref_s 0 {vref}",
        "RR vref_s vref 20",
        "",
        "* sampling clock through a kit buffer, 2 ns edge: low (converted) at the start",
        "VCK ck_s 0 PWL(0 0 %.9g 0 %.9g {vdd})" % (T_EDGE, T_EDGE + EDGE),
        "XCKB ck_s 0 0 vdd_k vdd_k clk sky130_fd_sc_hd__buf_2",
        "",
        "XBIAS vref vdd_b 0 vbn vbp bias",
        "XTIM clk vbn vbp en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb rel1 stb1 stb2 stb3 stb4 stb5",
        "+ stb6 stb done vdd_t 0 timing",
        "",
        "* line loads as in the timing bench: six slices' gates plus wire; REL1 like STB1",
        "CEN en 0 100f",
        "CENB enb 0 400f",
        "CAZ1 az1 0 100f",
        "CAZ1B az1b 0 100f",
        "CAZ2 az2 0 100f",
        "CAZ2B az2b 0 100f",
        "CAZ3 az3 0 100f",
        "CAZ3B az3b 0 100f",
        "CSMP smp 0 100f",
        "CSMPB smpb 0 100f",
        "CCNV cnv 0 250f",
        "CCNVB cnvb 0 250f",
        "CR1 rel1 0 40f",
        "CS1 stb1 0 40f",
        "CS2 stb2 0 40f",
        "CS3 stb3 0 40f",
        "CS4 stb4 0 40f",
        "CS5 stb5 0 40f",
        "CS6 stb6 0 40f",
        "CSTB stb 0 30f",
        "CDONE done 0 50f",
        "* the added wire loads, altered run by run",
        "CXCNV cnv 0 %g" % TINY,
        "CXSTB stb 0 %g" % TINY,
        "",
        "* bias users, as in the timing bench",
        "XUN0 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58",
        "XUP0 vdd_k vbp vdd_k vdd_k sky130_fd_pr__pfet_01v8 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58",
        "XHN1 vbn az1 hn 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "XHN2 0 hn 0 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58",
        "XHP1 vbp az1 hp 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "XHP2 vdd_k hp vdd_k vdd_k sky130_fd_pr__pfet_01v8_lvt w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58",
        "CWBN vbn 0 50f",
        "CWBP vbp 0 50f",
        "",
        "* defined start: each master's storage node tied to its bit until T_PRESET",
        ".model lh_sw sw vt=0.5 vh=0.1 ron=1k roff=1e12",
        "VPRE pre 0 PWL(0 1 %.9g 1 %.9g 0)" % (T_PRESET, T_PRESET + 0.05e-9),
        "",
    ]
    for slot in [REAL] + list(range(GROUP - 1)):
        lines += copy_lines(slot, nodes)
    lines += [".end", ""]
    return "\n".join(lines)


GATE_KEYS = ("master_p", "master_n", "slave_p", "slave_n")


def vectors(gates):
    names = ["v(clk)", "v(stb)", "v(cnv)", "v(done)"]
    for slot in range(GROUP):
        tag = suffix(slot)
        names += ["v(dl%d%s)" % (k, tag) for k in range(1, 7)]
        names += ["v(dout%d%s)" % (bit, tag) for bit in range(BITS)]
        for net in sorted(set(gates[key] for key in GATE_KEYS)):
            names.append(latch_figures.vector(net, "xl" + tag))
    return names


def measure_run(path, names, gates, vdd, codes_run, stop):
    """Per copy: reads, margin, DL leads; and the run's STB fall, latest event and largest step."""
    time, wave = measure.read_wrdata(path, names)
    if time[-1] < stop * 0.999:
        raise MeasureError("the run stopped at %.6g s" % time[-1])
    half = vdd / 2
    start = T_PRESET + 0.05e-9
    # the start must be the converted state: STB and DONE high
    for name in ("v(stb)", "v(done)", "v(cnv)"):
        if measure.logic_level(measure.value_at(time, wave[name], start), vdd) != 1:
            raise MeasureError("%s is not high at the start" % name)
    rises = measure.crossings(time, wave["v(clk)"], half, "rise")
    if len(rises) != 1:
        raise MeasureError("%d CLK rising crossings" % len(rises))
    edge = float(rises[0])
    if edge - READ_BEFORE < start:
        raise MeasureError("CLK crosses too early for its first read")
    fell = measure.crossings(time, wave["v(stb)"], half, "fall")
    if len(fell) != 1:
        raise MeasureError("STB does not fall once in the run")
    run = {"edge": edge, "stb_fall": float(fell[0]), "step": latch_figures.max_step(time, time[0], time[-1])}
    latest = run["stb_fall"]
    codes = []
    for slot, code in enumerate(codes_run):
        tag = suffix(slot)
        for k in range(1, 7):
            level = measure.logic_level(measure.value_at(time, wave["v(dl%d%s)" % (k, tag)], start), vdd)
            if level != dl_bit(code, k):
                raise MeasureError("code %d: DL%d does not carry its bit at the start" % (code, k))
        bits = [wave["v(dout%d%s)" % (bit, tag)] for bit in range(BITS)]
        found = {"read": (measure.code_at(time, bits, start, vdd),
                          [latch_figures.read_word(time, bits, when, vdd)
                           for when in (edge - READ_BEFORE, edge + READ_AFTER, time[-1])])}
        traces = {key: wave[latch_figures.vector(gates[key], "xl" + tag)] for key in GATE_KEYS}
        closed = latch_figures.slave_closed(time, traces, vdd, edge, time[-1])
        opens = latch_figures.master_opens(time, traces, vdd, edge, time[-1])
        found["margin"] = opens - closed
        found["opens"] = opens - edge
        found["leads"] = []
        latest = max(latest, closed, opens)
        for k in range(1, 7):
            if dl_bit(code, k):
                dl_fall = measure.crossings(time, wave["v(dl%d%s)" % (k, tag)], half, "fall")
                if len(dl_fall) != 1:
                    raise MeasureError("code %d: DL%d does not fall once in the run" % (code, k))
                found["leads"].append(float(dl_fall[0]) - closed)
                latest = max(latest, float(dl_fall[0]))
        codes.append(found)
    if latest + CLEAR > time[-1]:
        raise MeasureError("the run ends %.3g ns after its latest event" % ((time[-1] - latest) * 1e9))
    run["latest"] = latest
    return run, codes


class Stopped(Exception):
    """A load's session stopped because another one failed."""


def load_name(cnv_ff, stb_ff):
    return "load cnv +%d fF, stb +%d fF" % (cnv_ff, stb_ff)


def load_folder(folder, cnv_ff, stb_ff):
    return os.path.join(folder, "load_cnv%d_stb%d" % (cnv_ff, stb_ff))


def close_session(session, failed):
    """Quit ngspice; if it does not quit, end it (an error only if the load had not failed yet)."""
    try:
        session.close()
    except (OSError, subprocess.TimeoutExpired) as error:
        session.process.kill()
        session.process.wait()
        if not failed:
            raise SessionError("ngspice did not quit (%s)" % error)


def run_load(folder, text, names, gates, vdd, cnv_ff, stb_ff, stop_all):
    """One load's runs in its own ngspice session and folder: the first (code 63) to T_LONG,
    the others to its latest event plus SETTLE. Stops between runs once stop_all is set."""
    if stop_all.is_set():
        raise Stopped()
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "latch_hold.sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    started = clock.time()
    session = Ngspice(path, folder)
    result = {"load_seconds": clock.time() - started}
    reads, run_margins, real_margins, run_leads, opens, delays, spare, steps = {}, [], [], [], [], [], [], []
    wave = os.path.join(folder, "wave.txt")
    stop = T_LONG
    failed = True
    try:
        session.run("save " + " ".join(names))
        session.run("alter @cxcnv[capacitance] = %g\nalter @cxstb[capacitance] = %g"
                    % (cnv_ff * 1e-15 or TINY, stb_ff * 1e-15 or TINY))
        for base in reversed(range(0, CODES, GROUP)):
            if stop_all.is_set():
                raise Stopped()
            codes_run = list(range(base, base + GROUP))
            if os.path.exists(wave):
                os.remove(wave)
            out = session.run("\n".join(code_commands(codes_run, vdd) + [
                "tran %g %g 0 %g" % (STEP, stop, STEP),
                "set wr_singlescale", "set wr_vecnames",
                "wrdata wave.txt " + " ".join(names),
                "destroy all"]))
            if "aborted" in out.lower() or "too small" in out.lower():
                raise SessionError("tran failed at codes %d to %d" % (base, base + GROUP - 1))
            try:
                run, found = measure_run(wave, names, gates, vdd, codes_run, stop)
            except MeasureError as error:
                raise MeasureError("codes %d to %d: %s" % (base, base + GROUP - 1, error))
            for code, item in zip(codes_run, found):
                reads[code] = item["read"]
            run_margins += [item["margin"] for item in found]
            real_margins.append(found[REAL]["margin"])
            run_leads += [lead for item in found for lead in item["leads"]]
            opens += [item["opens"] for item in found]
            delays.append(run["stb_fall"] - run["edge"])
            spare.append(stop - run["latest"])
            steps.append(run["step"])
            if stop == T_LONG:
                stop = run["latest"] + SETTLE
        failed = False
    finally:
        close_session(session, failed)
    result.update(reads=latch_figures.in_code_order(reads, CODES), margins=run_margins,
                  real_margins=real_margins, leads=run_leads, opens=opens, delays=delays, spare=spare,
                  steps=steps, stop=stop, seconds=clock.time() - started)
    return result


def guarded(stop_all, function, *args):
    try:
        return function(*args)
    except BaseException:
        stop_all.set()
        raise


def load_line(cnv_ff, stb_ff, result):
    reads = result["reads"]
    lost = [(c, later) for c, later in reads if any(x != c for x in later)]
    return ("load cnv +%d fF, stb +%d fF: hold_errors %d, hold_margin_ns %.4f (copies on CNV and STB:"
            " %.4f), dl_to_close_ns %.4f, STB falls %.3f to %.3f ns and masters open %.3f to %.3f ns"
            " after CLK, runs to %.2f ns, events at least %.2f ns before the end; lost (start->before/after/end): %s" % (
                cnv_ff, stb_ff, latch_figures.hold_errors(reads), min(result["margins"]) * 1e9,
                min(result["real_margins"]) * 1e9, min(result["leads"]) * 1e9, min(result["delays"]) * 1e9,
                max(result["delays"]) * 1e9, min(result["opens"]) * 1e9, max(result["opens"]) * 1e9,
                result["stop"] * 1e9, min(result["spare"]) * 1e9,
                " ".join("%d->%s" % (c, "/".join(str(x) for x in later)) for c, later in lost) or "none"))


def main():
    folder, header, netlist, vdd, _, _ = signoff_environment("latch_hold")
    started = clock.time()
    try:
        with open(netlist) as handle:
            text = handle.read()
        gates = latch_figures.pass_gate_nets(text, flop="xf0")
        nodes = ["xf%d.%s" % (bit, latch_figures.pass_gate_nets(text, flop="xf%d" % bit)["master_node"])
                 for bit in range(BITS)]
    except (OSError, MeasureError) as error:
        sys.exit("latch_hold: %s" % error)
    names = vectors(gates)
    text = deck(header, netlist, nodes)

    # one session a load, side by side; gathered in LOADS order
    workers = max(1, min(MAX_SESSIONS, len(LOADS), len(os.sched_getaffinity(0))))
    stop_all = threading.Event()
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(guarded, stop_all, run_load, load_folder(folder, cnv_ff, stb_ff), text, names,
                            gates, vdd, cnv_ff, stb_ff, stop_all)
                for cnv_ff, stb_ff in LOADS]
        results, failures = [], []
        for (cnv_ff, stb_ff), job in zip(LOADS, jobs):
            where = "%s (%s)" % (load_name(cnv_ff, stb_ff), os.path.basename(load_folder(folder, cnv_ff, stb_ff)))
            try:
                result = job.result()
            except Stopped:
                continue
            except Exception as error:  # any failure, named by its load
                failures.append("%s: %s%s" % (where, "" if isinstance(error, (SessionError, MeasureError))
                                               else type(error).__name__ + ": ", error))
                continue
            if failures:
                continue
            try:
                print(load_line(cnv_ff, stb_ff, result))
            except MeasureError as error:
                failures.append("%s: %s" % (where, error))
                continue
            print("%s: its session loaded the deck in %.1f s and ran in %.1f s" % (
                where, result["load_seconds"], result["seconds"]))
            sys.stdout.flush()
            results.append(result)
    if failures:
        sys.exit("latch_hold: " + "; ".join(failures))
    if len(results) != len(LOADS):
        sys.exit("latch_hold: %d of %d loads ran" % (len(results), len(LOADS)))
    try:
        totals = latch_figures.gather(results, CODES)
    except MeasureError as error:
        sys.exit("latch_hold: %s" % error)
    if totals["max_step"] > STEP * 1.001:
        sys.exit("latch_hold: a time step of %.3g ps" % (totals["max_step"] * 1e12))

    print("hold_errors = %d" % totals["hold_errors"])
    print("start_errors = %d" % totals["start_errors"])
    print("codes = %d" % CODES)
    print("loads = %d" % len(LOADS))
    print("hold_margin_ns = %.4f" % (totals["hold_margin"] * 1e9))
    print("dl_to_close_ns = %.4f" % (totals["dl_to_close"] * 1e9))
    print("max_step_ps = %.2f" % (totals["max_step"] * 1e12))
    print("bench_seconds = %.1f" % (clock.time() - started))


if __name__ == "__main__":
    main()
