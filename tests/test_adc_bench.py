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


class DeckTest(unittest.TestCase):
    def test_deck_holds_the_logic(self):
        text = adc.deck(ENV, [(0.0, 0.5)], "calibration", 20e-6)
        self.assertIn("cal_logic.inc", text)
        self.assertIn("XLOGIC", text)
        self.assertIn(".option reltol=0.001 klu trtol=1\n", text)
        self.assertIn("VGUARD", text)

    def test_tolerance_is_written_in_the_deck(self):
        text = adc.deck(ENV, [(0.0, 0.5)], "calibration", 20e-6, reltol=3e-4)
        self.assertIn(".option reltol=0.0003 klu trtol=1\n", text)
        self.assertEqual(text.count(".option"), 1)

    def test_every_output_of_the_logic_is_saved(self):
        saved = adc.adc_figures.vectors()
        for net in adc.LOGIC_NETS:
            self.assertIn("v(%s)" % net, saved)


class SliceNetsTest(unittest.TestCase):
    SAVED = ["v(clk)", "v(xdut.en)", "v(xdut.xs1.dr)", "v(xdut.xs6.dr)", "v(xdut.dl6)"]

    def test_named_dr(self):
        netlist = (".subckt slice VDD VSS CNV DL\nX1 dr nd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                   ".ends\n")
        self.assertEqual(adc.slice_nets_missing(netlist, self.SAVED), [])

    def test_net_on_a_continuation_line(self):
        netlist = ".SUBCKT slice VDD VSS\nX1 nd a\n+ DR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
        self.assertEqual(adc.slice_nets_missing(netlist, self.SAVED), [])

    def test_nets_named_by_place(self):
        # an extraction that doesn't match the schematic names its inner nets by place
        netlist = (".subckt slice VDD VSS CNV DL\nX1 net_12_34_56_78 nd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42\n"
                   ".ends\n.subckt other dr\n.ends\n")
        self.assertEqual(adc.slice_nets_missing(netlist, self.SAVED), ["dr"])

    def test_saved_list_is_checked(self):
        self.assertEqual(adc.slice_nets_missing(".subckt slice a\n.ends\n", adc.adc_figures.vectors()), ["dr"])


if __name__ == "__main__":
    unittest.main()
