import importlib.util
import os
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("adc_bench", os.path.join(ROOT, "benches", "adc.py"))
adc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc)

ENV = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.0", "SIGNOFF_CORNER": "tt",
       "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}


class ScheduleTest(unittest.TestCase):
    def test_clock_edges(self):
        edges = adc.clock_edges(adc.CLK_DELAY + 2 * adc.PERIOD - 1e-9)
        self.assertEqual(len(edges), 4)
        self.assertAlmostEqual(edges[0], adc.CLK_DELAY)
        self.assertAlmostEqual(edges[1] - edges[0], adc.PERIOD / 2)
        self.assertAlmostEqual(edges[2] - edges[0], adc.PERIOD)

    def test_guard_breakpoints_before_every_edge(self):
        stop = adc.CLK_DELAY + 3 * adc.PERIOD
        times = [float(word) for word in adc.guard_points(stop).split()[0::2]]
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
        for edge in adc.clock_edges(stop):
            for offset in adc.GUARD:
                self.assertTrue(any(abs(when - (edge + offset)) < 1e-15 for when in times), (edge, offset))
        # the last guard point comes a quarter of a nanosecond before its edge, not after it
        self.assertLess(max(adc.GUARD), 0)

    def test_reset_spans_a_clock_edge(self):
        # the logic needs a CLK rising edge while RST_N is low
        self.assertLess(adc.rise(0), adc.RESET_RELEASE)
        self.assertLess(adc.RESET_RELEASE, adc.rise(0) + adc.PERIOD / 2)

    def test_first_level_follows_cal_done(self):
        # CAL_DONE rises on the logic's 27th CLK rising edge after reset release (rise 1 is the
        # first), the first level is sampled on the falling edge after it, the next a period later
        self.assertEqual(adc.cal_done_rise(), 27)
        samples = adc.calibration_samples(3)
        self.assertAlmostEqual(samples[0], adc.rise(27) + adc.PERIOD / 2)
        self.assertAlmostEqual(samples[2] - samples[1], adc.PERIOD)

    def test_input_steps_ahead_of_their_edges(self):
        points = adc.input_points(0.1, [(20e-6, 0.7), (25e-6, 0.3)])
        self.assertEqual(points[0], (0.0, 0.1))
        self.assertEqual(points[1], (20e-6 - adc.STEP_AHEAD, 0.1))
        self.assertAlmostEqual(points[2][0], 20e-6 - adc.STEP_AHEAD + adc.EDGE)
        self.assertEqual(points[2][1], 0.7)
        self.assertEqual(points[3][1], 0.7)
        self.assertEqual(points[4][1], 0.3)
        # the step lands in the idle time after the conversion before it, not in a track phase
        self.assertGreater(adc.STEP_AHEAD, adc.PERIOD / 2)
        self.assertLess(adc.STEP_AHEAD, adc.PERIOD)

    def test_level_transient_warms_up_first(self):
        levels = [(code, (code + 0.5) / 64) for code in range(16)]
        samples = adc.level_schedule(levels, 6, 10)
        # warm-up level 5, levels 6 to 10, and level 11's input step
        self.assertEqual(len(samples), 7)
        self.assertAlmostEqual(samples[0], adc.rise(0) + adc.PERIOD / 2)
        self.assertAlmostEqual(samples[5], adc.rise(5) + adc.PERIOD / 2)
        # the last level has no level after it
        self.assertEqual(len(adc.level_schedule(levels, 11, 15)), 6)

    def test_chunks_cover_every_level_once(self):
        indices = list(range(adc.FIRST_LEVELS))
        for first, last in adc.CHUNKS:
            indices += range(first, last + 1)
        self.assertEqual(sorted(indices), list(range(16)))
        self.assertEqual(adc.CHUNKS[0][0], adc.FIRST_LEVELS)


class DeckTest(unittest.TestCase):
    def test_calibration_deck_holds_the_logic(self):
        text = adc.deck(ENV, [(0.0, 0.5)], None, "calibration", 20e-6)
        self.assertIn("cal_logic.inc", text)
        self.assertIn("XLOGIC", text)
        self.assertIn("trtol=1", text)
        self.assertIn("VGUARD", text)

    def test_level_deck_holds_the_levels_the_calibration_left(self):
        logic = {net: 0 for net in adc.LOGIC_NETS}
        logic.update({"caldone": 1, "t3_2": 1})
        text = adc.deck(ENV, [(0.0, 0.5)], logic, "levels", 20e-6)
        self.assertNotIn("cal_logic.inc", text)
        self.assertNotIn("XLOGIC", text)
        self.assertIn("trtol=1", text)
        self.assertIn("VL_caldone l_caldone 0 1.8\n", text)
        self.assertIn("VL_t3_2 l_t3_2 0 1.8\n", text)
        self.assertIn("VL_t3_1 l_t3_1 0 0\n", text)
        self.assertIn("VL_cal l_cal 0 0\n", text)
        for net in adc.LOGIC_NETS:
            self.assertIn("XL_%s l_%s 0 0 vddl vddl %s sky130_fd_sc_hd__buf_2" % (net, net, net), text)

    def test_level_deck_needs_every_level(self):
        logic = {net: 0 for net in adc.LOGIC_NETS if net != "tap3"}
        with self.assertRaises(KeyError):
            adc.deck(ENV, [(0.0, 0.5)], logic, "levels", 20e-6)


if __name__ == "__main__":
    unittest.main()
