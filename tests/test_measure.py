import os
import tempfile
import unittest

import numpy as np

from itaso import measure
from itaso.measure import MeasureError

VDD = 1.8


def ramp_trace(edges, stop, slew=1e-9, high=VDD):
    """Piecewise-linear logic trace: edges is a list of (time, level 0/1)."""
    time, value = [0.0], [high * edges[0][1] if edges and edges[0][0] == 0 else 0.0]
    level = value[0]
    for when, state in edges:
        if when == 0:
            continue
        time += [when - slew / 2, when + slew / 2]
        value += [level, high * state]
        level = high * state
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


def resample(time, value, grid):
    return np.interp(grid, time, value)


class WrdataTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(a) i(VDD)\n 0 1.0 2.0\n 1e-9 1.5 -2.0\n")
        time, data = measure.read_wrdata(path, ["v(a)", "i(vdd)"])
        self.assertEqual(list(time), [0, 1e-9])
        self.assertEqual(list(data["v(a)"]), [1.0, 1.5])
        self.assertEqual(list(data["i(vdd)"]), [2.0, -2.0])

    def test_swapped_names_fail(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 1 2\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path, ["v(b)", "v(a)"])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata("/nonexistent/wave.txt", ["v(a)"])

    def test_empty_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write(""), ["v(a)"])

    def test_garbled_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9 x\n"), ["v(a)"])

    def test_short_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write(" time v(a) v(b)\n 0 1 2\n 1e-9 1\n"), ["v(a)", "v(b)"])

    def test_nan_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.write(" time v(a)\n 0 1\n 1e-9 nan\n"), ["v(a)"])


class EdgeTest(unittest.TestCase):
    def test_rise_and_fall_times(self):
        time = np.array([0, 1, 2, 3, 4.0])
        value = np.array([0, 2, 2, 0, 0.0])
        self.assertAlmostEqual(measure.crossings(time, value, 1.0, "rise")[0], 0.5)
        self.assertAlmostEqual(measure.crossings(time, value, 1.0, "fall")[0], 2.5)

    def test_bad_edge_name_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossings(np.array([0, 1.0]), np.array([0, 1.0]), 0.5, "up")

    def test_code_weights_lsb_first(self):
        time = np.array([0, 1.0])
        bits = [np.full(2, VDD if bit else 0.0) for bit in (1, 0, 0, 0, 0, 1)]
        self.assertEqual(measure.code_at(time, bits, 0.5, VDD), 33)

    def test_mid_rail_bit_fails(self):
        time = np.array([0, 1.0])
        bits = [np.full(2, 0.9)] + [np.zeros(2)] * 5
        with self.assertRaises(MeasureError):
            measure.code_at(time, bits, 0.5, VDD)

    def test_ideal_code(self):
        self.assertEqual(measure.ideal_code(0.5078125, 1.0), 32)
        self.assertEqual(measure.ideal_code(0.4921875, 1.0), 31)
        self.assertEqual(measure.ideal_code(0.0078125, 1.0), 0)
        self.assertEqual(measure.ideal_code(0.9921875, 1.0), 63)
        self.assertEqual(measure.ideal_code(1.2, 1.0), 63)


class LatencyTest(unittest.TestCase):
    def clock_and_done(self, delays):
        period = 5e-6
        clk_edges, done_edges = [(0, 1)], []
        for index, delay in enumerate(delays):
            fall = index * period + period / 2
            clk_edges += [(fall, 0), ((index + 1) * period, 1)]
            done_edges += [(fall + delay, 1), ((index + 1) * period + 1e-9, 0)]
        stop = len(delays) * period + period / 2
        grid = np.linspace(0, stop, 400001)
        clk = resample(*ramp_trace(clk_edges, stop), grid)
        done = resample(*ramp_trace(done_edges, stop), grid)
        return grid, clk, done

    def test_latency_known(self):
        time, clk, done = self.clock_and_done([230e-9, 250e-9])
        pairs = measure.conversions(time, clk, done, VDD, 0, time[-1])
        self.assertEqual(len(pairs), 2)
        self.assertAlmostEqual(measure.worst_latency(pairs) * 1e9, 250, delta=0.1)

    def test_worst_in_either_order(self):
        for delays in ([200e-9, 300e-9], [300e-9, 200e-9]):
            time, clk, done = self.clock_and_done(delays)
            pairs = measure.conversions(time, clk, done, VDD, 0, time[-1])
            self.assertAlmostEqual(measure.worst_latency(pairs) * 1e9, 300, delta=0.1)

    def test_missing_done_fails(self):
        time, clk, done = self.clock_and_done([230e-9, 230e-9])
        done[time > 6e-6] = 0.0
        with self.assertRaises(MeasureError):
            measure.conversions(time, clk, done, VDD, 0, time[-1])

    def test_measures_from_falling_edge(self):
        # DONE 230 ns after the falling edge is 2.73 us after the rising one: a swapped edge shows
        time, clk, done = self.clock_and_done([230e-9])
        pairs = measure.conversions(time, clk, done, VDD, 0, time[-1])
        self.assertAlmostEqual(pairs[0][0] * 1e6, 2.5, delta=0.001)


class StrobeTest(unittest.TestCase):
    stop = 2e-6
    fall = 0.5e-6
    done = 0.5e-6 + 250e-9

    def trace(self, edges):
        grid = np.linspace(0, self.stop, 200001)
        return grid, resample(*ramp_trace([(self.fall + t, s) for t, s in edges], self.stop), grid)

    def test_margin_and_ripple(self):
        # slice A decides at +100 ns, strobe at +130 ns; slice B flips at +150 and back at +190, strobe +200
        grid, a = self.trace([(100e-9, 1)])
        _, sa = self.trace([(130e-9, 1)])
        _, b = self.trace([(150e-9, 1), (190e-9, 0)])
        _, sb = self.trace([(200e-9, 1)])
        for decisions, strobes in (([a, b], [sa, sb]), ([b, a], [sb, sa])):
            margin, ripple = measure.strobe_margin(grid, decisions, strobes, VDD, [(self.fall, self.done)])
            self.assertAlmostEqual(margin * 1e9, 10, delta=0.1)
            self.assertAlmostEqual(ripple * 1e9, 190, delta=0.1)

    def test_late_decision_gives_negative_margin(self):
        grid, a = self.trace([(100e-9, 1), (150e-9, 0)])
        _, sa = self.trace([(120e-9, 1)])
        margin, _ = measure.strobe_margin(grid, [a], [sa], VDD, [(self.fall, self.done)])
        self.assertAlmostEqual(margin * 1e9, -30, delta=0.1)

    def test_crossing_after_done_is_not_counted(self):
        grid, a = self.trace([(100e-9, 1), (300e-9, 0)])
        _, sa = self.trace([(120e-9, 1)])
        margin, _ = measure.strobe_margin(grid, [a], [sa], VDD, [(self.fall, self.done)])
        self.assertAlmostEqual(margin * 1e9, 20, delta=0.1)

    def test_missing_strobe_fails(self):
        grid = np.linspace(0, 1e-6, 1001)
        with self.assertRaises(MeasureError):
            measure.strobe_margin(grid, [np.zeros(1001)], [np.zeros(1001)], VDD, [(0.1e-6, 0.5e-6)])


class WindowTest(unittest.TestCase):
    stop = 2e-6
    fall = 0.5e-6

    def trace(self, edges, slew=1e-9):
        grid = np.linspace(0, self.stop, 200001)
        return grid, resample(*ramp_trace(edges, self.stop, slew=slew), grid)

    def test_en_off_first(self):
        # EN high from the start, off at +283 ns; CNV from +17 ns to the next CLK edge at +2.5 us
        grid, en = self.trace([(0, 1), (self.fall + 283e-9, 0)])
        _, cnv = self.trace([(self.fall + 17e-9, 1), (self.fall + 1.2e-6, 0)])
        end = measure.window_end(grid, en, cnv, VDD, self.fall)
        # the 1 ns ramp passes 90 % of VDD 0.4 ns ahead of its middle; 1 ns of guard
        self.assertAlmostEqual((end - self.fall) * 1e9, 283 - 0.4 - 1, delta=0.02)

    def test_cnv_fall_first(self):
        grid, en = self.trace([(0, 1), (self.fall + 400e-9, 0)])
        _, cnv = self.trace([(self.fall + 17e-9, 1), (self.fall + 300e-9, 0)])
        end = measure.window_end(grid, en, cnv, VDD, self.fall)
        self.assertAlmostEqual((end - self.fall) * 1e9, 300 - 0.4 - 1, delta=0.02)
        # the same with the traces swapped: whichever comes first
        self.assertAlmostEqual(measure.window_end(grid, cnv, en, VDD, self.fall), end, delta=1e-12)

    def test_edges_before_the_sampling_edge_are_left_out(self):
        grid, en = self.trace([(self.fall - 100e-9, 1), (self.fall - 50e-9, 0), (self.fall - 20e-9, 1),
                               (self.fall + 250e-9, 0)])
        _, cnv = self.trace([(self.fall - 200e-9, 1), (self.fall - 10e-9, 0)])
        end = measure.window_end(grid, en, cnv, VDD, self.fall, guard=0.0)
        self.assertAlmostEqual((end - self.fall) * 1e9, 250 - 0.4, delta=0.02)

    def test_nothing_falls_fails(self):
        grid, en = self.trace([(0, 1)])
        with self.assertRaises(MeasureError):
            measure.window_end(grid, en, en, VDD, self.fall)

    def test_empty_window_fails(self):
        grid, en = self.trace([(0, 1), (self.fall + 0.5e-9, 0)])
        with self.assertRaises(MeasureError):
            measure.window_end(grid, en, en, VDD, self.fall)


class DecisionTest(unittest.TestCase):
    """One conversion: strobe at +270 ns, output strobe at +279 ns, EN-off at +284 ns."""
    stop = 2e-6
    fall = 0.5e-6
    strobe = 270e-9
    en_off = 284e-9

    def setUp(self):
        self.grid = np.linspace(0, self.stop, 400001)
        self.en = self.trace([(0, 1), (self.en_off, 0)])
        self.cnv = self.trace([(17e-9, 1), (1.2e-6, 0)])
        self.stb = self.trace([(self.strobe, 1), (1.2e-6, 0)])
        self.end = measure.window_end(self.grid, self.en, self.cnv, VDD, self.fall)

    def trace(self, edges, slew=1e-9):
        return resample(*ramp_trace([(self.fall + t, s) for t, s in edges], self.stop, slew=slew), self.grid)

    def decide(self, dr, dl, end=None):
        end = self.end if end is None else end
        return measure.slice_decisions(self.grid, [dr], [self.stb], [dl], VDD, self.fall, end)[0]

    def test_late_one_after_the_output_strobe(self):
        # DR still low at the strobe, up at +281 ns: after the output strobe, before EN-off;
        # EN-off clears it at +285 ns
        dr = self.trace([(281e-9, 1), (285e-9, 0)])
        dl = self.trace([(1.2e-6, 0)])
        found = self.decide(dr, dl)
        self.assertAlmostEqual(found["margin"] * 1e9, -11, delta=0.02)
        self.assertAlmostEqual(found["last"] - self.fall, 281e-9, delta=0.02e-9)
        self.assertEqual(found["bit"], 0)
        self.assertAlmostEqual(found["dr"], VDD, delta=1e-6)
        margin, ripple = measure.strobe_margin(self.grid, [dr], [self.stb], VDD, [(self.fall, self.end)])
        self.assertAlmostEqual(margin * 1e9, -11, delta=0.02)
        self.assertAlmostEqual(ripple * 1e9, 281, delta=0.02)
        # a window that ends at the output strobe never sees it
        late = measure.slice_decisions(self.grid, [dr], [self.stb], [dl], VDD, self.fall, self.fall + 279e-9)[0]
        self.assertIsNone(late["margin"])
        self.assertAlmostEqual(late["dr"], 0.0, delta=1e-6)

    def test_clean_one(self):
        dr = self.trace([(263e-9, 1), (285e-9, 0)])
        dl = self.trace([(self.strobe + 0.5e-9, 1), (1.2e-6, 0)])
        found = self.decide(dr, dl)
        self.assertAlmostEqual(found["margin"] * 1e9, 7, delta=0.02)
        self.assertAlmostEqual(found["strobe"] - self.fall, self.strobe, delta=0.02e-9)
        self.assertEqual(found["bit"], 1)
        self.assertAlmostEqual(found["dr"], VDD, delta=1e-6)

    def test_zero_then_late_one_then_back(self):
        # a 1 at +150 ns, back to 0 at +262 ns, then up again at +276 ns: the last crossing counts
        dr = self.trace([(150e-9, 1), (262e-9, 0), (276e-9, 1), (285e-9, 0)])
        dl = self.trace([(1.2e-6, 0)])
        found = self.decide(dr, dl)
        self.assertAlmostEqual(found["margin"] * 1e9, -6, delta=0.02)
        self.assertEqual(found["bit"], 0)

    def test_clearing_by_en_off_is_not_counted(self):
        # ENB leads EN: DR's clearing crosses half-way 0.3 ns before EN does
        dr = self.trace([(263e-9, 1), (self.en_off - 0.3e-9, 0)])
        dl = self.trace([(self.strobe + 0.5e-9, 1), (1.2e-6, 0)])
        self.assertAlmostEqual(self.decide(dr, dl)["margin"] * 1e9, 7, delta=0.02)

    def test_clearing_by_cnv_is_not_counted(self):
        # EN stays on past the next CLK edge, where CNV falls and clears DR
        en = self.trace([(0, 1), (1.3e-6, 0)])
        end = measure.window_end(self.grid, en, self.cnv, VDD, self.fall)
        self.assertAlmostEqual((end - self.fall) * 1e9, 1200 - 0.4 - 1, delta=0.02)
        dr = self.trace([(263e-9, 1), (1.2e-6 + 0.5e-9, 0)])
        dl = self.trace([(self.strobe + 0.5e-9, 1), (1.2e-6, 0)])
        found = self.decide(dr, dl, end)
        self.assertAlmostEqual(found["margin"] * 1e9, 7, delta=0.02)
        self.assertEqual(found["bit"], 1)
        self.assertAlmostEqual(found["dr"], VDD, delta=1e-6)

    def test_quiet_slice_has_no_margin(self):
        dr = self.trace([(1.2e-6, 0)])
        found = self.decide(dr, dr)
        self.assertIsNone(found["margin"])
        self.assertEqual(found["bit"], 0)

    def test_swapped_traces_are_caught(self):
        dr = self.trace([(263e-9, 1), (285e-9, 0)])
        dl = self.trace([(self.strobe + 0.5e-9, 1), (1.2e-6, 0)])
        # the strobe in place of DR: a strobe that rises at +263 ns and a decision that never crosses
        found = measure.slice_decisions(self.grid, [self.stb], [dr], [dl], VDD, self.fall, self.end)[0]
        self.assertNotAlmostEqual(found["margin"] * 1e9, 7, delta=1)

    def test_mid_rail_latch_fails(self):
        dr = self.trace([(263e-9, 1), (285e-9, 0)])
        with self.assertRaises(MeasureError):
            self.decide(dr, np.full_like(self.grid, VDD / 2))

    def test_strobe_after_the_window_fails(self):
        dr = self.trace([(263e-9, 1)])
        with self.assertRaises(MeasureError):
            self.decide(dr, dr, self.fall + 260e-9)

    def test_unpaired_traces_fail(self):
        with self.assertRaises(MeasureError):
            measure.slice_decisions(self.grid, [self.stb, self.stb], [self.stb], [self.stb], VDD, self.fall, self.end)
        with self.assertRaises(MeasureError):
            measure.slice_decisions(self.grid, [], [], [], VDD, self.fall, self.end)


class PowerTest(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0, 10e-6, 1001)
        current = np.full(1001, 10e-6)
        self.assertAlmostEqual(measure.average_power(time, current, 1.8, 2e-6, 7e-6) * 1e6, 18.0, places=6)

    def test_duty_cycle(self):
        # 20 uA for the first half of each 5 us period, 0 after: 10 uA mean, 18 uW at 1.8 V
        time = np.linspace(0, 20e-6, 200001)
        current = np.where((time % 5e-6) < 2.5e-6, 20e-6, 0.0)
        self.assertAlmostEqual(measure.average_power(time, current, 1.8, 0, 20e-6) * 1e6, 18.0, delta=0.01)

    def test_window_outside_trace_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            measure.average_power(time, np.ones(11), 1.8, 0, 2e-6)

    def test_empty_window_fails(self):
        time = np.linspace(0, 1e-6, 11)
        with self.assertRaises(MeasureError):
            measure.average_power(time, np.ones(11), 1.8, 0.5e-6, 0.5e-6)

    def test_whole_periods(self):
        stop = 30e-6
        edges = [(0, 1)]
        for index in range(6):
            edges += [(index * 5e-6 + 2.5e-6, 0), ((index + 1) * 5e-6, 1)]
        time, clk = ramp_trace(edges, stop)
        grid = np.linspace(0, stop, 300001)
        begin, end = measure.whole_periods(grid, resample(time, clk, grid), VDD, 4e-6, 3)
        self.assertAlmostEqual(begin * 1e6, 5, delta=0.001)
        self.assertAlmostEqual(end * 1e6, 20, delta=0.001)
        with self.assertRaises(MeasureError):
            measure.whole_periods(grid, resample(time, clk, grid), VDD, 4e-6, 9)


class BisectTest(unittest.TestCase):
    def test_finds_known_toggle(self):
        found = measure.bisect(lambda v: v > 0.0173, 0.0, 0.05, 1e-6)
        self.assertAlmostEqual(found, 0.0173, delta=1e-6)

    def test_finds_inverted_decision(self):
        found = measure.bisect(lambda v: v < -0.004, -0.02, 0.02, 1e-6)
        self.assertAlmostEqual(found, -0.004, delta=1e-6)

    def test_no_toggle_fails(self):
        with self.assertRaises(MeasureError):
            measure.bisect(lambda v: True, 0.0, 1.0, 1e-3)


class BisectAheadTest(unittest.TestCase):
    """bisect_ahead keeps bisect's intervals: the same toggle, to the last bit, and every point
    that bisect decides among those it decides, in fewer rounds."""

    def run_both(self, decide, low, high, tolerance, depth):
        asked, rounds = [], []

        def decide_all(points):
            rounds.append(len(points))
            asked.extend(points)
            return [decide(point) for point in points]

        serial = []

        def decide_one(point):
            serial.append(point)
            return decide(point)

        ahead = measure.bisect_ahead(decide_all, low, high, tolerance, depth)
        return ahead, measure.bisect(decide_one, low, high, tolerance), asked, serial, rounds

    def test_same_toggle_as_bisect_at_every_depth_and_threshold(self):
        # the lookahead's own interval and tolerance, thresholds across it and at its ends
        low, high, tolerance = 0.48, 0.52, 2.5e-6
        for depth in (1, 2, 3):
            for threshold in (0.4800001, 0.49, 0.4999987, 0.5, 0.5000013, 0.5137, 0.5199999):
                for rising in (True, False):
                    decide = (lambda v, t=threshold: v > t) if rising else (lambda v, t=threshold: v <= t)
                    ahead, serial_found, asked, serial, rounds = self.run_both(decide, low, high, tolerance, depth)
                    self.assertEqual(ahead, serial_found)
                    self.assertTrue(set(serial) <= set(asked))
                    self.assertAlmostEqual(ahead, threshold, delta=tolerance)
                    # 14 halvings from 40 mV to 2.5 uV: the ends, then ceil(14 / depth) rounds
                    self.assertEqual(len(rounds), 1 + -(-14 // depth))
                    self.assertLessEqual(max(rounds[1:]), 2 ** depth - 1)

    def test_odd_halvings_end_on_a_short_round(self):
        # 13 halvings at two a round: the last round asks the middle alone
        tolerance = 1.0 / 2 ** 13 * 1.0001
        for threshold in (0.0, 1e-4, 0.123456, 0.9999):
            ahead, serial_found, _, _, rounds = self.run_both(lambda v, t=threshold: v > t, 0.0, 1.0, tolerance, 2)
            self.assertEqual(ahead, serial_found)
            self.assertEqual(rounds, [2, 3, 3, 3, 3, 3, 3, 1])

    def test_depth_one_asks_what_bisect_asks(self):
        _, _, asked, serial, _ = self.run_both(lambda v: v > 0.0173, 0.0, 0.05, 1e-6, 1)
        self.assertEqual(asked, serial)

    def test_bad_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.bisect_ahead(lambda points: [1] * len(points), 0.0, 1.0, 1e-3, 2)
        with self.assertRaises(MeasureError):
            measure.bisect_ahead(lambda points: [v > 0.5 for v in points], 1.0, 0.0, 1e-3, 2)
        with self.assertRaises(MeasureError):
            measure.bisect_ahead(lambda points: [v > 0.5 for v in points], 0.0, 1.0, 1e-3, 0)
        # a worker that returns fewer decisions than it was given
        with self.assertRaises(MeasureError):
            measure.bisect_ahead(lambda points: [v > 0.5 for v in points][:1] if len(points) > 2
                                 else [v > 0.5 for v in points], 0.0, 1.0, 1e-3, 2)


if __name__ == "__main__":
    unittest.main()
