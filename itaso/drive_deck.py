"""The slice deck's stand-in drive against the converter's own blocks.

The stand-in is slice_deck.SliceBench: the timing block's edges replayed from PWL sources, EN on
throughout, each higher group from a behavioural source through a kit buffer. The real deck takes
the converter's core from cells/itaso.spice: the bias block, the timing block (its clock through a
kit buffer, as slice_deck.timing_deck has it), all six slices with their group inputs on the
higher slices' DF outputs, and the top's wire estimates. Only the input differs from the top:
each slice samples the stand-in's input network (1 kOhm onto 1 pF) of its own, so that the
slice under test sees the same input in both decks.

Measured from one conversion's record: the decision latched at the strobe, the decision time
from the slice's release (its REL crossing VDD/2) to DR rising through VDD/2 for a 1, or to
stage 3's output O3 falling through VDD/4 for a 0 (O3 idles at its trip point, near VDD/3, so a 0
never crosses VDD/2 on DR; below VDD/4 the decision gate holds DR low), and the spacing from the
higher group's fall to the slice's HOLD fall. A 0 is latched whenever DR is still low at the
strobe, so O3 may reach VDD/4 after it: a 0 is timed up to the read, 10 ns after the strobe, or
up to EN's fall if that comes first (EN off pulls O3 low), and its margin (strobe less decision)
is then negative. A 0 that O3 has not reached by then is unresolved: no time, and O3's voltage
at the strobe tells how far it had come.
"""

import os

from itaso import measure, slice_deck, wiring
from itaso.measure import MeasureError
from itaso.session import Ngspice

SLICES = slice_deck.SLICES
TRIM_BITS = slice_deck.TRIM_BITS
READ_AFTER_STROBE_NS = slice_deck.READ_AFTER_STROBE_NS
TOP = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells", "itaso.spice")
O3_FRACTION = 0.25
MID_TRIM = 8
STOP_AFTER_STROBE_NS = 30.0
# the top's blocks kept in the real deck; the sampler, ladder and flip-flops stay out
BLOCKS = ("xbias", "xtiming")
# wires of the blocks left out
SKIP_WIRES = ("cw_bus", "cw_ltap")
WAVE = "wave.txt"


def threshold(k, bits, vref):
    """Slice k's nominal threshold (its tap) with the higher bits D_1..D_(k-1)."""
    if len(bits) != k - 1 or any(bit not in (0, 1) for bit in bits):
        raise ValueError("slice %d needs %d higher bits of 0/1, not %r" % (k, k - 1, bits))
    return vref * (sum(bit / 2 ** j for j, bit in enumerate(bits, 1)) + 1 / 2 ** k)


# conversions: (name, about the tap or the stand-in's toggle point, side)
SIDES = (("tap_below", "tap", -1), ("tap_above", "tap", 1),
         ("toggle_below", "toggle", -1), ("toggle_above", "toggle", 1))


def side_inputs(tap, toggle_mv, vref):
    """{side name: input (V)} for the conversions half an LSB (VREF/128) either side of the tap
    and of the stand-in's toggle point (mV from the tap)."""
    centre = {"tap": tap, "toggle": tap + toggle_mv * 1e-3}
    return {name: centre[about] + sign * vref / 128 for name, about, sign in SIDES}


def core_statements(text, top="itaso"):
    """The converter's bias, timing, six slices and wires from the top netlist, each slice on an
    input bus of its own (BUS<k>). Statements keep the top's net names."""
    inside, kept, slices = False, [], set()
    for statement in wiring._statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("x") and words[-1].lower() == "slice":
            nets = words[1:-1]
            if len(nets) != len(wiring.SLICE_PORTS):
                raise MeasureError("%s has %d nets, the slice %d ports" % (words[0], len(nets), len(wiring.SLICE_PORTS)))
            ports = dict(zip(wiring.SLICE_PORTS, nets))
            k = ports["DL"].upper().replace("DL", "")
            if not k.isdigit() or not 1 <= int(k) <= SLICES or ports["BUS"].upper() != "BUS":
                raise MeasureError("%s is not wired as a slice on BUS with DL<k>" % words[0])
            slices.add(int(k))
            nets[wiring.SLICE_PORTS.index("BUS")] = "BUS%s" % k
            kept.append(" ".join([words[0]] + nets + [words[-1]]))
        elif keyword in BLOCKS:
            kept.append(statement)
        elif keyword.startswith("cw_") and keyword not in SKIP_WIRES:
            kept.append(statement)
    if sorted(slices) != list(range(1, SLICES + 1)):
        raise MeasureError("slices found in the top: %s, not 1..%d" % (sorted(slices), SLICES))
    for block in BLOCKS:
        if not any(line.lower().startswith(block + " ") for line in kept):
            raise MeasureError("the top has no %s" % block)
    return kept


def real_vectors(k):
    """Vectors written for slice k in the real deck, and their roles."""
    roles = {"clk": "v(clk)", "en": "v(en)", "release": "v(%s)" % slice_deck.release_of(k), "strobe": "v(stb%d)" % k,
             "dr": "v(xs%d.dr)" % k, "o3": "v(xs%d.o3)" % k, "hold": "v(xs%d.hold)" % k,
             "group": "v(df%d)" % (k - 1) if k > 1 else None, "dl": "v(dl%d)" % k,
             "higher": ["v(dl%d)" % j for j in range(1, k)]}
    return roles


def standin_vectors(k):
    """Vectors written for slice k in the stand-in (slice_deck's net names), and their roles."""
    return {"clk": None, "en": None, "release": "v(rel)", "strobe": "v(stbk)", "dr": "v(xs.dr)", "o3": "v(xs.o3)",
            "hold": "v(xs.hold)", "group": "v(g%d)" % (k - 1) if k > 1 else None, "dl": "v(dl)",
            "higher": []}


def names_of(roles):
    names = [roles[key] for key in ("clk", "en", "release", "strobe", "dr", "o3", "hold", "group", "dl") if roles[key]]
    return names + [name for name in roles["higher"] if name not in names]


def real_deck(header, netlist, vdd, vref, top_text, trims, title="real drive"):
    """Deck text: the converter's core with each slice's trim code in trims ({k: code})."""
    if sorted(trims) != list(range(1, SLICES + 1)):
        raise ValueError("trim codes for slices %s, not 1..%d" % (sorted(trims), SLICES))
    sources = []
    for k in range(1, SLICES + 1):
        code = trims[k]
        if not 0 <= code < 2 ** TRIM_BITS:
            raise ValueError("trim code %r" % code)
        sources += ["RIN%d vins BUS%d 1k" % (k, k), "CBUS%d BUS%d 0 1p" % (k, k)]
        sources += ["VT%d_%d T%d_%d 0 %s" % (k, bit, k, bit, "{supply}" if code >> bit & 1 else "0")
                    for bit in range(TRIM_BITS)]
    saved = ["v(clk)", "v(en)", "v(rel1)", "v(cal)"] + ["v(stb%d)" % k for k in range(1, SLICES + 1)]
    saved += ["v(dl%d)" % k for k in range(1, SLICES + 1)] + ["v(df%d)" % k for k in range(1, SLICES + 1)]
    for k in range(1, SLICES + 1):
        saved += ["v(xs%d.%s)" % (k, node) for node in ("dr", "o3", "hold")]
    lines = [
        "* %s: bias, timing block and six slices as in the converter" % title,
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % slice_deck.KIT_CELLS,
        ".param supply=%g" % vdd,
        "",
        "* supplies and reference",
        "VDD VDD 0 {supply}",
        "VSS VSS 0 0",
        "VDK vddk 0 {supply}",
        "VRF vrefs 0 %g" % vref,
        "RRF vrefs VREF 20",
        "",
        "* sampling clock through a kit buffer",
        "VCK ck0 0 pwl(0 {supply} %gn {supply} %gn 0)" % (slice_deck.CLK_FALL_NS, slice_deck.CLK_FALL_NS + 2),
        "XCKB ck0 0 0 vddk vddk CLK sky130_fd_sc_hd__buf_2",
        "",
        "* the converter's core (cells/itaso.spice)",
    ] + core_statements(top_text) + [
        "",
        "* input: the stand-in's network for each slice; calibration off; trims",
        "VIN vins 0 %.9g" % (vref / 64),
        "VCAL CAL 0 0",
    ] + sources + [
        "",
        "* the output flip-flops on DL and STB, the block's DONE output",
    ] + ["CFF%d DL%d 0 10f" % (k, k) for k in range(1, SLICES + 1)] + [
        "CFFS STB 0 10f",
        "CDONE DONE 0 50f",
        ".save " + " ".join(saved),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def wrdata_commands(path, names):
    return "set wr_singlescale\nset wr_vecnames\nwrdata %s %s" % (path, " ".join(names))


def _one(times, what):
    if len(times) != 1:
        raise MeasureError("%s crosses %d times, not once" % (what, len(times)))
    return float(times[0])


def conversion(time, wave, roles, vdd, bits=(), sampling_edge=None, timed=True):
    """Figures of one conversion of slice k from its record (times in s, figures in ns).

    bit: the decision latched READ_AFTER_STROBE_NS after the strobe. With timed: decision_ns,
    release to the last rise of DR through VDD/2 up to the strobe for a 1 (DR must be high at
    the strobe), or to the last fall of O3 through VDD/4 up to the read or EN's fall for a 0 (O3
    must stay below VDD/4 then), None for a 0 that O3 has not reached; margin_ns, the strobe
    less that crossing; o3_strobe_v, O3 at the strobe; spacing_ns, the higher
    group's only fall to HOLD's first fall after the release; release_ns and strobe_ns after the
    sampling edge (the clock's fall, or sampling_edge in s). bits are the higher slices'
    decisions that the record's higher DL traces must show.
    """
    for key in ("release", "strobe", "dl") + (("dr", "o3", "hold") if timed else ()):
        if roles.get(key) not in wave:
            raise MeasureError("no %s trace (%r)" % (key, roles.get(key)))
    if len(roles["higher"]) != len(bits):
        raise MeasureError("%d higher DL traces for %d bits" % (len(roles["higher"]), len(bits)))
    half = vdd / 2
    release = _one(measure.crossings(time, wave[roles["release"]], half, "rise"), "the release")
    strobe = _one(measure.crossings(time, wave[roles["strobe"]], half, "rise"), "the strobe")
    if not strobe > release:
        raise MeasureError("the strobe (%.4g s) comes before the release (%.4g s)" % (strobe, release))
    read = strobe + READ_AFTER_STROBE_NS * 1e-9
    bit = measure.logic_level(measure.value_at(time, wave[roles["dl"]], read), vdd)
    for name, want in zip(roles["higher"], bits):
        if measure.logic_level(measure.value_at(time, wave[name], read), vdd) != want:
            raise MeasureError("%s did not latch %d" % (name, want))
    figures = {"bit": bit}
    if not timed:
        return figures
    if bit:
        trace, level, edge, end = wave[roles["dr"]], half, "rise", strobe
    else:
        trace, level, edge, end = wave[roles["o3"]], vdd * O3_FRACTION, "fall", read
        if roles.get("en"):
            if roles["en"] not in wave:
                raise MeasureError("no EN trace (%r)" % roles["en"])
            off = measure.crossings(time, wave[roles["en"]], half, "fall")
            off = off[off > release]
            if len(off):
                end = min(end, float(off[0]))
    figures["o3_strobe_v"] = measure.value_at(time, wave[roles["o3"]], strobe)
    if not bit and figures["o3_strobe_v"] > half:
        raise MeasureError("O3 is at %.3f V at the strobe for a 0" % figures["o3_strobe_v"])
    found = measure.crossings(time, trace, level, edge)
    found = found[(found > release) & (found <= end)]
    at_end = measure.value_at(time, trace, end)
    if not len(found) and not bit and at_end > level:
        figures["decision_ns"] = figures["margin_ns"] = None
    elif not len(found):
        raise MeasureError("no %s of %s through %.3f V after the release for a %d"
                           % (edge, roles["dr"] if bit else roles["o3"], level, bit))
    elif (at_end > level) != bool(bit):
        raise MeasureError("%.3f V at the window's end is on the wrong side for a %d" % (at_end, bit))
    else:
        figures["decision_ns"] = (float(found[-1]) - release) * 1e9
        figures["margin_ns"] = (strobe - float(found[-1])) * 1e9
    if roles.get("group"):
        if roles["group"] not in wave:
            raise MeasureError("no group trace (%r)" % roles["group"])
        group = _one(measure.crossings(time, wave[roles["group"]], half, "fall"), "the group's fall")
        holds = measure.crossings(time, wave[roles["hold"]], half, "fall")
        holds = holds[holds > release]
        if not len(holds):
            raise MeasureError("HOLD does not fall after the release")
        figures["spacing_ns"] = (float(holds[0]) - group) * 1e9
    if roles.get("clk"):
        if roles["clk"] not in wave:
            raise MeasureError("no clock trace (%r)" % roles["clk"])
        sampling_edge = _one(measure.crossings(time, wave[roles["clk"]], half, "fall"), "the clock's fall")
    if sampling_edge is None:
        raise MeasureError("no sampling edge")
    figures["release_ns"] = (release - sampling_edge) * 1e9
    figures["strobe_ns"] = (strobe - sampling_edge) * 1e9
    return figures


def difference(standin, real):
    """Real minus stand-in of each figure both have (None where either lacks it); their
    decisions must agree."""
    if standin["bit"] != real["bit"]:
        raise MeasureError("the stand-in decided %d and the real deck %d" % (standin["bit"], real["bit"]))
    return {key: None if standin[key] is None or real[key] is None else real[key] - standin[key]
            for key in standin if key != "bit" and key in real}


def within(values, limit):
    """1 when every value's magnitude is within limit, else 0."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return 1 if all(abs(value) <= limit for value in values) else 0


class RealBench:
    """Conversions of the converter's core in one ngspice session."""

    def __init__(self, folder, header, netlist, vdd, vref, trims, top=TOP):
        with open(top) as handle:
            text = handle.read()
        self.folder = folder
        self.vdd = vdd
        with open(os.path.join(folder, "real.sp"), "w") as handle:
            handle.write(real_deck(header, netlist, vdd, vref, text, trims))
        self.session = Ngspice("real.sp", folder, log="real.log")
        self.runs = 0

    def convert(self, k, bits, vin, stop_ns, timed=True):
        """One conversion at vin (V), recorded up to stop_ns; the figures of slice k (only its
        decision unless timed)."""
        path = os.path.join(self.folder, WAVE)
        if os.path.exists(path):
            os.remove(path)
        roles = real_vectors(k)
        names = names_of(roles)
        self.session.run("alter @vin[dc] = %.9g\ntran 0.5n %gn\n%s\ndestroy all"
                         % (vin, stop_ns, wrdata_commands(WAVE, names)))
        self.runs += 1
        time, wave = measure.read_wrdata(path, names)
        return conversion(time, wave, roles, self.vdd, bits, timed=timed)

    def close(self):
        self.session.close()


def standin_convert(bench, bits, vin):
    """One conversion of a slice_deck.SliceBench at vin, recorded, and its figures."""
    bit = bench.decide(vin)
    path = os.path.join(bench.session.log.name.rsplit(os.sep, 1)[0], WAVE)
    if os.path.exists(path):
        os.remove(path)
    roles = standin_vectors(bench.k)
    names = names_of(roles)
    bench.session.run(wrdata_commands(WAVE, names) + "\ndestroy all")
    time, wave = measure.read_wrdata(path, names)
    figures = conversion(time, wave, roles, bench.vdd, (), slice_deck.CLK_FALL_NS * 1e-9)
    if figures["bit"] != bit:
        raise MeasureError("the record's decision %d differs from the bench's %d" % (figures["bit"], bit))
    return figures
