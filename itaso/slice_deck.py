"""One slice in the converter's own sequence, for the offset, top-plate and drift benches.

The timing block is simulated first, on the bias block, at the present corner, supply and
temperature, and its edges (autozero release, SMP, CNV, the replica line's taps) are measured
after the sampling edge. The slice deck then replays those edges and wires the slice as slice k
of the converter: its release and strobe at the line's own taps, and each higher group, driven by
a kit buffer, parked at VREF until that bit's strobe and taking the bit after it, as a higher
slice's DF output does. Between conversions only DC sources, parameters and the
temperature option change, so a mismatch sample stays the same throughout a session.
"""

import os

from itaso import offset_search as search
from itaso.measure import MeasureError
from itaso.session import Ngspice, SessionError

SLICES = 6
TRIM_BITS = 4
CLK_FALL_NS = 20.0
EDGE_NS = 1.0
READ_AFTER_STROBE_NS = 10.0
TIMED_AFTER_STROBE_NS = 150.0
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# timing lines measured after the sampling edge: (name, node, edge)
EDGES = [("az1", "az1", "fall"), ("az2", "az2", "fall"), ("az3", "az3", "fall"), ("smp", "smp", "fall"),
         ("cnv", "cnv", "rise"), ("rel1", "rel1", "rise")] + [("stb%d" % k, "stb%d" % k, "rise")
                                                           for k in range(1, SLICES + 1)]

# the six slices' gates and the wires on the timing block's lines (as in the timing bench)
LINE_LOADS = """CEN en 0 100f
CENB enb 0 400f
CAZ1 az1 0 100f
CAZ1B az1b 0 100f
CAZ2 az2 0 100f
CAZ2B az2b 0 100f
CAZ3 az3 0 100f
CAZ3B az3b 0 100f
CSMP smp 0 100f
CSMPB smpb 0 100f
CCNV cnv 0 250f
CCNVB cnvb 0 250f
CR1 rel1 0 40f
CS1 stb1 0 40f
CS2 stb2 0 40f
CS3 stb3 0 40f
CS4 stb4 0 40f
CS5 stb5 0 40f
CS6 stb6 0 40f
CSTB stb 0 30f
CDONE done 0 50f"""


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return max(values, key=abs)


def release_of(k):
    """The line tap that releases slice k: REL1 for the MSB, else the strobe of the slice above."""
    if not 1 <= k <= SLICES:
        raise ValueError("slice %r is not 1..%d" % (k, SLICES))
    return "rel1" if k == 1 else "stb%d" % (k - 1)


def timing_deck(header, netlist, vdd, vref):
    lines = [
        "* timing block on the bias block: edges after the sampling edge",
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % KIT_CELLS,
        ".param supply=%g" % vdd,
        "VDT vddt 0 {supply}",
        "VDB vddb 0 {supply}",
        "VDK vddk 0 {supply}",
        "VRF vrefs 0 %g" % vref,
        "RRF vrefs vref 20",
        "VCK ck0 0 pwl(0 {supply} %gn {supply} %gn 0)" % (CLK_FALL_NS, CLK_FALL_NS + 2),
        "XCKB ck0 0 0 vddk vddk clk sky130_fd_sc_hd__buf_2",
        "XB vref vddb 0 vbn vbp bias",
        "XT clk vbn vbp en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb rel1 stb1 stb2 stb3 stb4",
        "+ stb5 stb6 stb done vddt 0 timing",
        LINE_LOADS,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_edges(text):
    """Edge times (ns after the sampling edge) from the measures that Timing.edges prints."""
    try:
        fall = search.read_value(text, "tclk")
        times = {name: (search.read_value(text, "t" + name) - fall) * 1e9 for name, _, _ in EDGES}
    except search.SearchError as error:
        raise MeasureError("the timing block gave no sequence: %s" % error)
    order = [times[name] for name, _, _ in EDGES[4:]]
    if not 0 < times["az1"] < times["cnv"] or any(b <= a for a, b in zip(order, order[1:])):
        raise MeasureError("timing edges out of order: %r" % times)
    return times


class Timing:
    """The timing block in a session of its own, measured at the present supply and temperature."""

    def __init__(self, folder, header, netlist, vdd, vref):
        path = os.path.join(folder, "timing.sp")
        with open(path, "w") as handle:
            handle.write(timing_deck(header, netlist, vdd, vref))
        self.session = Ngspice("timing.sp", folder, log="timing.log")
        self.vdd = vdd

    def edges(self, vdd, temp):
        commands = []
        if vdd != self.vdd:
            commands += ["alterparam supply=%g" % vdd, "reset"]
            self.vdd = vdd
        commands.append("option temp=%g" % temp)
        commands.append("tran 0.2n %gn" % (CLK_FALL_NS + 500))
        half = vdd / 2
        commands.append("meas tran tclk when v(clk)=%g fall=1" % half)
        commands += ["meas tran t%s when v(%s)=%g %s=1" % (name, node, half, edge) for name, node, edge in EDGES]
        return read_edges(self.session.run("\n".join(commands)))

    def close(self):
        self.session.close()


def pwl(start_level, times_levels):
    """PWL text: start_level until the first time, then ramps of EDGE_NS to each level."""
    points = ["0 %s" % start_level]
    level = start_level
    for when, new in times_levels:
        points.append("{%s} %s" % (when, level))
        points.append("{%s+%g} %s" % (when, EDGE_NS * 1e-9, new))
        level = new
    return "pwl(%s)" % " ".join(points)


def slice_deck(k, header, netlist, vdd, vref, edges, title):
    """Deck text for slice k (1 = MSB), its controls at the measured edges."""
    params = ["supply=%g" % vdd] + ["t_%s=%.4gn" % (name, CLK_FALL_NS + value) for name, value in sorted(edges.items())]
    high, low = "{supply}", "0"

    def line(name, node, rise_on, when):
        # a control pair: node follows rise_on (True: rises at when), its complement the other way
        first, second = (low, high) if rise_on else (high, low)
        return ["V%s %s 0 %s" % (name, node, pwl(first, [("t_" + when, second)])),
                "V%sB %sb 0 %s" % (name, node, pwl(second, [("t_" + when, first)]))]

    controls = []
    controls += line("A1", "az1", False, "az1")
    controls += line("A2", "az2", False, "az2")
    controls += line("A3", "az3", False, "az3")
    controls += line("S", "smp", False, "smp")
    controls += line("C", "cnv", True, "cnv")
    strobe, release = "stb%d" % k, release_of(k)
    controls.append("VSTB stbk 0 %s" % pwl(low, [("t_" + strobe, high)]))
    controls.append("VREL rel 0 %s" % pwl(low, [("t_" + release, high)]))

    groups, drivers = [], []
    for j in range(1, SLICES + 1):
        if j < k:
            groups.append("g%d" % j)
            # the bit's group: parked at VGAj until this bit is latched, then the bit (VGDj)
            drivers += ["VGA%d pa%d 0 0" % (j, j),
                        "VGD%d d%d 0 0" % (j, j),
                        "VGS%d sw%d 0 %s" % (j, j, pwl("0", [("t_stb%d" % j, "1")])),
                        "BG%d gi%d 0 v = v(pa%d) + (v(d%d) - v(pa%d)) * v(sw%d)" % (j, j, j, j, j, j),
                        "XG%d gi%d 0 0 vddk vddk g%d sky130_fd_sc_hd__buf_2" % (j, j, j)]
        elif j == k:
            groups.append("hi")
        else:
            groups.append("0")

    lines = [
        "* %s: slice %d in the converter's sequence" % (title, k),
        ".include %s" % header,
        ".include %s" % netlist,
        ".include %s" % KIT_CELLS,
        ".param " + " ".join(params),
        "",
        "* bias: the bias block, from VREF, on its own supply",
        "VDB vddb 0 {supply}",
        "XB vref vddb 0 vbn vbp bias",
        "",
        "* supplies and input through 1 kOhm onto the sampler's load",
        "VDD vdd 0 {supply}",
        "VDK vddk 0 {supply}",
        "VRF vrefs 0 %g" % vref,
        "RRF vrefs vref 20",
        "VIN vins 0 %.9g" % (vref / 64),
        "RIN vins bus 1k",
        "CBUS bus 0 1p",
        "",
        "* the timing block's edges at this corner, EN on throughout",
        "VEN en 0 {supply}",
        "VENB enb 0 0",
    ] + controls + [
        "",
        "* higher groups, each through a kit buffer",
    ] + drivers + [
        "VHI hi 0 {supply}",
        "VCAL cal 0 0",
    ] + ["VT%d t%d 0 0" % (bit, bit) for bit in range(TRIM_BITS)] + [
        "",
        "XS vdd 0 vref bus en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb stbk rel vbn vbp cal",
        "+ %s t0 t1 t2 t3 dl df slice" % " ".join(groups),
        "* the flip-flop on DL, the lower slices' group inputs on DF",
        "CDL dl 0 20f",
        "CDF df 0 30f",
        ".end",
    ]
    return "\n".join(lines) + "\n"


class SliceBench:
    """Conversions of one slice in an ngspice session.

    DC sources hold logic levels (1 = the supply) and follow the supply; a change of supply or
    temperature measures the timing block again and replays its edges.
    """

    def __init__(self, folder, k, header, netlist, vdd, vref, temp, title="slice"):
        self.k = k
        self.vdd = vdd
        self.vref = vref
        self.temp = temp
        self.timing = Timing(folder, header, netlist, vdd, vref)
        self.edges = self.timing.edges(vdd, temp)
        path = os.path.join(folder, "%s%d.sp" % (title, k))
        with open(path, "w") as handle:
            handle.write(slice_deck(k, header, netlist, vdd, vref, self.edges, title))
        self.session = Ngspice(os.path.basename(path), folder, log="%s%d.log" % (title, k))
        self.levels = {"vhi": 1, "vcal": 0}
        self.levels.update({"vt%d" % bit: 0 for bit in range(TRIM_BITS)})
        for j in range(1, k):
            self.levels.update({"vga%d" % j: 0, "vgd%d" % j: 0})
        self.applied = {}
        self.runs = 0
        self.top = []
        self.strobe_delay_ns = 0.0

    def close(self):
        self.timing.close()
        self.session.close()

    def _apply(self):
        commands = []
        for name, level in sorted(self.levels.items()):
            volts = self.vdd * level
            if self.applied.get(name) != volts:
                commands.append("alter @%s[dc] = %.6g" % (name, volts))
                self.applied[name] = volts
        if commands:
            self.session.run("\n".join(commands))

    def set_trim(self, code):
        if not 0 <= code < 2 ** TRIM_BITS:
            raise ValueError("trim code %r" % code)
        for bit in range(TRIM_BITS):
            self.levels["vt%d" % bit] = code >> bit & 1

    def set_cal(self, on):
        self.levels["vcal"] = 1 if on else 0

    def set_groups(self, bits, parked):
        """Higher bits D_1..D_(k-1) (a sequence of 0/1) and how their groups wait before each bit
        is latched: 'vref' (as in the converter) or 'bit' (static at the final level from CNV on)."""
        if len(bits) != self.k - 1:
            raise ValueError("slice %d has %d higher bits, not %d" % (self.k, self.k - 1, len(bits)))
        if parked not in ("vref", "bit"):
            raise ValueError("parked must be 'vref' or 'bit'")
        for j, bit in enumerate(bits, 1):
            level = 1 if bit else 0
            self.levels["vga%d" % j] = 1 if parked == "vref" else level
            self.levels["vgd%d" % j] = level

    def set_conditions(self, vdd, temp):
        """New supply and temperature: the timing block is measured again and its edges replayed."""
        self.edges = self.timing.edges(vdd, temp)
        commands = ["alterparam supply=%g" % vdd]
        commands += ["alterparam t_%s=%.4gn" % (name, CLK_FALL_NS + value) for name, value in sorted(self.edges.items())]
        commands += ["reset", "option temp=%g" % temp]
        self.session.run("\n".join(commands))
        self.vdd, self.temp = vdd, temp
        self.applied = {}

    def set_strobe_delay(self, ns):
        """Move this slice's own strobe ns later than the timing block's tap (0: the tap)."""
        if not ns >= 0:
            raise ValueError("strobe delay %r ns" % ns)
        name = "stb%d" % self.k
        self.session.run("alterparam t_%s=%.4gn\nreset" % (name, CLK_FALL_NS + self.edges[name] + ns))
        self.strobe_delay_ns = ns
        self.applied = {}

    def decide(self, vin, want=None):
        """One conversion at vin (V); True for D = 1. Keeps the top plate's extremes.

        want (True or False): also return the decision time (ns from the release) for that
        decision, the last time the slice sat on the other side, as the slice_delay deck takes
        it (DR under VDD/2 for a 1; DR over VDD/2 or the third stage over VDD/4 for a 0), sought
        up to TIMED_AFTER_STROBE_NS past the strobe, so that a late decision is timed too. A
        slice still on the other side then gives the whole span, and a third value False.
        """
        self._apply()
        if not self.runs:
            self.session.run("option temp=%g" % self.temp)
        timed = want is not None
        start = CLK_FALL_NS + self.edges["cnv"]
        end = CLK_FALL_NS + self.edges["stb%d" % self.k] + self.strobe_delay_ns
        read = end + READ_AFTER_STROBE_NS
        stop = end + TIMED_AFTER_STROBE_NS if timed else read + 5
        half, quarter = self.vdd / 2, self.vdd / 4
        commands = ("alter @vin[dc] = %.9g\ntran 0.5n %gn\nmeas tran dlv find v(dl) at=%gn\n"
                    "meas tran topmin min v(xs.top) from=%gn to=%gn\nmeas tran topmax max v(xs.top) from=%gn to=%gn"
                    % (vin, stop, read, start, end, start, end))
        if timed:
            release = CLK_FALL_NS + self.edges[release_of(self.k)]
            commands += ("\nmeas tran trel when v(rel)=%g rise=1\nmeas tran drend find v(xs.dr) at=%gn\n"
                         "meas tran o3end find v(xs.o3) at=%gn" % (half, stop - 1, stop - 1))
        text = self.session.run(commands)
        self.runs += 1
        level = search.read_value(text, "dlv")
        self.top.append((search.read_value(text, "topmin"), search.read_value(text, "topmax")))
        if self.vdd * 0.2 < level < self.vdd * 0.8:
            raise search.SearchError("DL undecided at %.4f V (slice %d, vin %.6f V)" % (level, self.k, vin))
        bit = level > half
        if not timed:
            return bit
        released = search.read_value(text, "trel") * 1e9
        if abs(released - release) > 5:
            raise MeasureError("slice %d released at %.2f ns, its tap at %.2f ns" % (self.k, released, release))
        dr_end, o3_end = search.read_value(text, "drend"), search.read_value(text, "o3end")
        if want:
            settled = dr_end > half
            crossings = [("xs.dr", half, "rise")]
        else:
            settled = dr_end < half and o3_end < quarter
            crossings = [("xs.dr", half, "fall"), ("xs.o3", quarter, "fall")]
        if not settled:
            return bit, stop - released, False
        times = []
        for node, threshold, edge in crossings:
            try:
                found = self.session.run("meas tran tdec when v(%s)=%g %s=last from=%gn to=%gn"
                                         % (node, threshold, edge, released, stop))
                times.append(search.read_value(found, "tdec") * 1e9)
            except (search.SearchError, SessionError):
                pass
        if not times:
            raise MeasureError("slice %d settled at %d with no crossing after its release (vin %.6f V)"
                               % (self.k, want, vin))
        return bit, max(times) - released, True

    def toggle(self, nominal, guess_mv, bracket_mv, tolerance_mv):
        """Input (mV from nominal) at which D turns from 0 to 1."""
        return search.find_toggle(lambda x: self.decide(nominal + x * 1e-3),
                                  guess_mv - bracket_mv, guess_mv + bracket_mv, tolerance_mv)

    def search_trim(self, tap):
        """The calibration logic's search: CAL high, higher groups at VSS, input on the tap."""
        self.set_cal(True)
        self.set_groups([0] * (self.k - 1), "bit")

        def trial(code):
            self.set_trim(code)
            return self.decide(tap)
        code = search.trim_search(trial)
        self.set_trim(code)
        self.set_cal(False)
        return code

    def top_extremes(self, first=0):
        """Least and most top-plate voltage between CNV and the strobe, conversions first on."""
        seen = self.top[first:]
        if not seen:
            raise MeasureError("no conversions")
        return min(low for low, _ in seen), max(high for _, high in seen)
