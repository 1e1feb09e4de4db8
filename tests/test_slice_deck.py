import re
import unittest

from itaso import slice_deck
from itaso.measure import MeasureError
from itaso.offset_search import SearchError

EDGE_TEXT = """tclk = 2.1e-08
taz1 = 2.2e-08
taz2 = 2.9e-08
taz3 = 3.6e-08
tsmp = 3.9e-08
tcnv = 4.1e-08
trel1 = 7.7e-08
tstb1 = 1.13e-07
tstb2 = 1.49e-07
tstb3 = 1.85e-07
tstb4 = 2.21e-07
tstb5 = 2.57e-07
tstb6 = 2.93e-07
"""


class FakeSession:
    """Answers a conversion as a comparator with its toggle point at `threshold` volts would."""

    def __init__(self, threshold, vdd=1.8, level=None, top=(0.5, 1.4)):
        self.threshold = threshold
        self.vdd = vdd
        self.level = level
        self.top = top
        self.commands = []
        self.vin = None
        self.released_ns = 256.4     # slice 6 released at stb5
        self.decided_ns = 14.5
        self.final = None            # DR's level at the end of a timed run: None follows vin

    def run(self, commands):
        self.commands.append(commands)
        found = re.search(r"alter @vin\[dc\] = (\S+)", commands)
        if found:
            self.vin = float(found.group(1))
        if "meas tran tdec" in commands:
            return "" if self.decided_ns is None else "tdec = %g\n" % ((self.released_ns + self.decided_ns) * 1e-9)
        if "find v(dl)" not in commands:
            return ""
        if "meas tran trel" in commands:
            high = self.vin > self.threshold if self.final is None else self.final
            extra = "trel = %g\ndrend = %g\no3end = %g\n" % (
                self.released_ns * 1e-9, self.vdd if high else 0.0, self.vdd if high else 0.02)
        else:
            extra = ""
        level = self.level if self.level is not None else (self.vdd if self.vin > self.threshold else 0.0)
        return extra + "dlv = %g\ntopmin = %g at= 1e-8\ntopmax = %g at= 2e-8\n" % (level, self.top[0], self.top[1])


def bench_on(session, k=6, vdd=1.8):
    bench = slice_deck.SliceBench.__new__(slice_deck.SliceBench)
    bench.k, bench.vdd, bench.vref, bench.temp = k, vdd, 1.0, 27.0
    bench.session = session
    bench.edges = slice_deck.read_edges(EDGE_TEXT)
    bench.levels = {"vhi": 1, "vcal": 0}
    for j in range(1, k):
        bench.levels.update({"vga%d" % j: 0, "vgd%d" % j: 0})
    bench.applied, bench.runs, bench.top = {}, 0, []
    bench.strobe_delay_ns = 0.0
    return bench


class EdgesTest(unittest.TestCase):
    def test_edges_from_the_sampling_edge(self):
        edges = slice_deck.read_edges(EDGE_TEXT)
        self.assertAlmostEqual(edges["cnv"], 20.0, places=6)
        self.assertAlmostEqual(edges["stb6"], 272.0, places=6)
        self.assertAlmostEqual(edges["az1"], 1.0, places=6)

    def test_missing_edge_fails(self):
        with self.assertRaises(MeasureError):
            slice_deck.read_edges(EDGE_TEXT.replace("tstb3", "tstbx"))

    def test_garbled_edge_fails(self):
        with self.assertRaises(MeasureError):
            slice_deck.read_edges(EDGE_TEXT.replace("1.85e-07", "failed"))

    def test_taps_out_of_order_fail(self):
        swapped = EDGE_TEXT.replace("tstb2 = 1.49e-07", "tstb2 = 1.95e-07")
        with self.assertRaises(MeasureError):
            slice_deck.read_edges(swapped)


class DeckTest(unittest.TestCase):
    def test_release_taps(self):
        self.assertEqual(slice_deck.release_of(1), "rel1")
        self.assertEqual(slice_deck.release_of(6), "stb5")
        with self.assertRaises(ValueError):
            slice_deck.release_of(7)

    def test_slice_wiring(self):
        edges = slice_deck.read_edges(EDGE_TEXT)
        lsb = slice_deck.slice_deck(6, "h", "n", 1.8, 1.0, edges, "t")
        self.assertIn("stbk rel vbn vbp cal\n+ g1 g2 g3 g4 g5 hi t0", lsb)
        self.assertIn("VREL rel 0 pwl(0 0 {t_stb5}", lsb)
        self.assertIn("VSTB stbk 0 pwl(0 0 {t_stb6}", lsb)
        self.assertIn("t_stb6=292n", lsb)
        msb = slice_deck.slice_deck(1, "h", "n", 1.8, 1.0, edges, "t")
        self.assertIn("+ hi 0 0 0 0 0 t0", msb)
        self.assertIn("VREL rel 0 pwl(0 0 {t_rel1}", msb)
        self.assertNotIn("BG1", msb)

    def test_control_polarity(self):
        edges = slice_deck.read_edges(EDGE_TEXT)
        deck = slice_deck.slice_deck(6, "h", "n", 1.8, 1.0, edges, "t")
        self.assertIn("VA1 az1 0 pwl(0 {supply} {t_az1} {supply}", deck)
        self.assertIn("VC cnv 0 pwl(0 0 {t_cnv} 0", deck)
        self.assertIn("VCB cnvb 0 pwl(0 {supply} {t_cnv} {supply}", deck)


class GroupsTest(unittest.TestCase):
    def test_parked_at_vref_then_the_bit(self):
        bench = bench_on(FakeSession(0.5))
        bench.set_groups([0, 1, 0, 1, 1], "vref")
        self.assertEqual([bench.levels["vga%d" % j] for j in range(1, 6)], [1, 1, 1, 1, 1])
        self.assertEqual([bench.levels["vgd%d" % j] for j in range(1, 6)], [0, 1, 0, 1, 1])

    def test_static_groups(self):
        bench = bench_on(FakeSession(0.5))
        bench.set_groups([0, 1, 0, 1, 1], "bit")
        self.assertEqual([bench.levels["vga%d" % j] for j in range(1, 6)], [0, 1, 0, 1, 1])

    def test_wrong_count_or_mode_fails(self):
        bench = bench_on(FakeSession(0.5))
        with self.assertRaises(ValueError):
            bench.set_groups([0, 0], "vref")
        with self.assertRaises(ValueError):
            bench.set_groups([0] * 5, "vss")

    def test_levels_follow_the_supply(self):
        session = FakeSession(0.5, vdd=1.7)
        bench = bench_on(session, vdd=1.7)
        bench.set_trim(9)
        bench.decide(0.6)
        sent = "\n".join(session.commands)
        self.assertIn("alter @vt0[dc] = 1.7", sent)
        self.assertIn("alter @vt3[dc] = 1.7", sent)
        self.assertIn("alter @vt1[dc] = 0", sent)


class ConversionTest(unittest.TestCase):
    def test_toggle_of_a_known_threshold(self):
        bench = bench_on(FakeSession(1.0 / 64 + 2.37e-3))
        found = bench.toggle(1.0 / 64, 0.0, 2.0, 0.05)
        self.assertAlmostEqual(found, 2.37, delta=0.05)

    def test_negative_offset(self):
        bench = bench_on(FakeSession(1.0 / 64 - 3.1e-3))
        self.assertAlmostEqual(bench.toggle(1.0 / 64, 0.0, 2.0, 0.05), -3.1, delta=0.05)

    def test_undecided_output_fails(self):
        bench = bench_on(FakeSession(0.5, level=0.9))
        with self.assertRaises(SearchError):
            bench.decide(0.4)

    def test_missing_measure_fails(self):
        session = FakeSession(0.5)
        session.run = lambda commands: "dlv = 1.8\n"
        bench = bench_on(session)
        with self.assertRaises(SearchError):
            bench.decide(0.6)

    def test_trim_search_climbs_while_decision_is_one(self):
        # the threshold rises 2 mV a code from -14.5 mV at code 0: the tap sits between codes 7 and 8
        bench = bench_on(FakeSession(0.0))
        thresholds = {code: (-14.5 + 2 * code) * 1e-3 for code in range(16)}

        def run(commands, original=bench.session.run):
            code = sum(bench.levels["vt%d" % bit] << bit for bit in range(4))
            bench.session.threshold = 1.0 / 64 + thresholds[code]
            return original(commands)
        bench.session.run = run
        self.assertEqual(bench.search_trim(1.0 / 64), 7)

    def test_top_extremes(self):
        bench = bench_on(FakeSession(0.5, top=(0.51, 1.43)))
        bench.decide(0.4)
        bench.session.top = (0.48, 1.2)
        bench.decide(0.6)
        self.assertEqual(bench.top_extremes(), (0.48, 1.43))
        self.assertEqual(bench.top_extremes(1), (0.48, 1.2))
        with self.assertRaises(MeasureError):
            bench.top_extremes(2)


class WorstTest(unittest.TestCase):
    def test_worst_keeps_its_sign_in_both_orders(self):
        self.assertEqual(slice_deck.worst_signed([0.3, -0.7]), -0.7)
        self.assertEqual(slice_deck.worst_signed([-0.7, 0.3]), -0.7)
        self.assertEqual(slice_deck.worst_signed([0.9, -0.2]), 0.9)
        self.assertEqual(slice_deck.worst_signed([-0.2, 0.9]), 0.9)

    def test_no_values_fail(self):
        with self.assertRaises(MeasureError):
            slice_deck.worst_signed([])


if __name__ == "__main__":
    unittest.main()


class TimedTest(unittest.TestCase):
    def test_decision_time_from_the_release(self):
        session = FakeSession(0.5)
        bench = bench_on(session)
        bit, when, settled = bench.decide(0.6, want=True)
        self.assertEqual((bit, settled), (True, True))
        self.assertAlmostEqual(when, 14.5, places=6)
        self.assertIn("v(xs.dr)=0.9 rise=last", session.commands[-1])
        bit, when, settled = bench.decide(0.4, want=False)
        self.assertFalse(bit)
        self.assertTrue(settled)
        self.assertAlmostEqual(when, 14.5, places=6)
        self.assertTrue(any("v(xs.o3)=0.45 fall=last" in c for c in session.commands[-2:]))

    def test_late_wrong_decision_takes_the_span(self):
        session = FakeSession(0.5)
        session.final = True
        bit, when, settled = bench_on(session).decide(0.4, want=False)
        self.assertFalse(bit)
        self.assertFalse(settled)
        # strobe 272 ns (stb6 at 292 less the clock's 21 plus 1 ns) + 150, less the release
        self.assertAlmostEqual(when, 20 + 272 + 150 - 256.4, places=3)

    def test_no_crossing_fails(self):
        session = FakeSession(0.5)
        session.decided_ns = None
        with self.assertRaises(MeasureError):
            bench_on(session).decide(0.6, want=True)

    def test_release_far_from_its_tap_fails(self):
        session = FakeSession(0.5)
        session.released_ns = 250.0
        with self.assertRaises(MeasureError):
            bench_on(session).decide(0.6, want=True)

    def test_late_strobe_moves_the_read(self):
        session = FakeSession(0.5)
        bench = bench_on(session)
        bench.decide(0.6)
        nominal = float(re.search(r"find v\(dl\) at=(\S+)n", session.commands[-1]).group(1))
        bench.set_strobe_delay(30.0)
        self.assertIn("alterparam t_stb6=322n", session.commands[-1])
        bench.decide(0.6)
        later = float(re.search(r"find v\(dl\) at=(\S+)n", session.commands[-1]).group(1))
        self.assertAlmostEqual(later - nominal, 30.0, places=6)
        with self.assertRaises(ValueError):
            bench.set_strobe_delay(-1.0)
