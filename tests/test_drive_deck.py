import os
import tempfile
import unittest

import numpy as np

from itaso import drive_deck, measure
from itaso.measure import MeasureError

VDD = 1.8
NS = 1e-9
TIME = np.arange(0, 200.05, 0.1) * NS


def step(at_ns, rising=True, low=0.0, high=VDD, ramp_ns=1.0):
    """A trace from one level to the other with a ramp starting at at_ns."""
    share = np.clip((TIME / NS - at_ns) / ramp_ns, 0, 1)
    return low + (high - low) * (share if rising else 1 - share)


def record(bit=1, decide_ns=20.0, group_fall_ns=100.4, hold_fall_ns=106.0, o3_rise=False, dr_falls=False,
           higher=(0,)):
    """A slice 2 conversion: release at 100 ns, strobe at 136 ns, the clock falling at 20 ns."""
    release, strobe = 100.0, 136.0
    wave = {"v(clk)": step(20.0, rising=False), "v(en)": np.full_like(TIME, VDD), "v(stb1)": step(release), "v(stb2)": step(strobe),
            "v(df1)": step(group_fall_ns, rising=False),
            "v(xs2.hold)": np.minimum(step(40.0), step(hold_fall_ns, rising=False))}
    dr_low = np.zeros_like(TIME)
    o3_idle = np.full_like(TIME, 0.6)
    if bit:
        wave["v(xs2.dr)"] = step(release + decide_ns, rising=not dr_falls)
        wave["v(xs2.o3)"] = step(release + decide_ns - 1, low=0.6, high=VDD)
    else:
        wave["v(xs2.dr)"] = dr_low
        wave["v(xs2.o3)"] = step(release + decide_ns - 0.5, rising=o3_rise, low=0.0 if not o3_rise else 0.6,
                                 high=0.6 if not o3_rise else VDD)
        if not o3_rise:
            wave["v(xs2.o3)"] = np.where(TIME < (release + decide_ns - 0.5) * NS, o3_idle, wave["v(xs2.o3)"])
    wave["v(dl2)"] = step(strobe - 5, rising=True) if bit else np.zeros_like(TIME)
    wave["v(dl1)"] = np.full_like(TIME, VDD * higher[0])
    return wave


class ThresholdTest(unittest.TestCase):
    def test_taps(self):
        self.assertAlmostEqual(drive_deck.threshold(2, [0], 1.0), 0.25)
        self.assertAlmostEqual(drive_deck.threshold(2, [1], 1.0), 0.75)
        self.assertAlmostEqual(drive_deck.threshold(6, [0] * 5, 1.0), 1 / 64)
        self.assertAlmostEqual(drive_deck.threshold(6, [1] * 5, 1.0), 63 / 64)

    def test_inputs_about_the_tap_and_the_toggle(self):
        found = drive_deck.side_inputs(0.25, -10.0, 1.0)
        self.assertAlmostEqual(found["tap_below"], 0.25 - 1 / 128)
        self.assertAlmostEqual(found["tap_above"], 0.25 + 1 / 128)
        self.assertAlmostEqual(found["toggle_below"], 0.24 - 1 / 128)
        self.assertAlmostEqual(found["toggle_above"], 0.24 + 1 / 128)

    def test_wrong_bits_fail(self):
        with self.assertRaises(ValueError):
            drive_deck.threshold(6, [0] * 4, 1.0)
        with self.assertRaises(ValueError):
            drive_deck.threshold(2, [2], 1.0)


class ConversionTest(unittest.TestCase):
    roles = drive_deck.real_vectors(2)

    def test_one_known_answer(self):
        found = drive_deck.conversion(TIME, record(), self.roles, VDD, (0,))
        self.assertEqual(found["bit"], 1)
        # release and DR both cross VDD/2 half way along their 1 ns ramps, 100.5 and 120.5 ns
        self.assertAlmostEqual(found["decision_ns"], 20.0, delta=0.01)
        # group at half way 100.9 ns, HOLD at 106.5 ns
        self.assertAlmostEqual(found["spacing_ns"], 5.6, delta=0.01)
        self.assertAlmostEqual(found["release_ns"], 80.0, delta=0.01)
        self.assertAlmostEqual(found["strobe_ns"], 116.0, delta=0.01)

    def test_zero_known_answer(self):
        found = drive_deck.conversion(TIME, record(bit=0, decide_ns=15.0), self.roles, VDD, (0,))
        self.assertEqual(found["bit"], 0)
        # O3 ramps 0.6 V to 0 from 114.5 ns: VDD/4 = 0.45 V a quarter of the way, at 114.75 ns
        self.assertAlmostEqual(found["decision_ns"], 14.25, delta=0.01)

    def test_standin_roles_with_a_fixed_sampling_edge(self):
        wave = record()
        renamed = {"v(rel)": wave["v(stb1)"], "v(stbk)": wave["v(stb2)"], "v(xs.dr)": wave["v(xs2.dr)"],
                   "v(xs.o3)": wave["v(xs2.o3)"], "v(xs.hold)": wave["v(xs2.hold)"], "v(g1)": wave["v(df1)"],
                   "v(dl)": wave["v(dl2)"]}
        found = drive_deck.conversion(TIME, renamed, drive_deck.standin_vectors(2), VDD, (), 20 * NS)
        self.assertAlmostEqual(found["decision_ns"], 20.0, delta=0.01)
        self.assertAlmostEqual(found["release_ns"], 80.5, delta=0.01)
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, renamed, drive_deck.standin_vectors(2), VDD, ())

    def test_zero_after_the_strobe_has_a_negative_margin(self):
        # release at 100.5 ns, strobe at 136.5 ns, O3 through VDD/4 at 138.25 ns, read at 146.5 ns
        found = drive_deck.conversion(TIME, record(bit=0, decide_ns=38.5), self.roles, VDD, (0,))
        self.assertAlmostEqual(found["decision_ns"], 37.75, delta=0.01)
        self.assertAlmostEqual(found["margin_ns"], -1.75, delta=0.01)

    def test_zero_not_reached_by_the_read_is_unresolved(self):
        found = drive_deck.conversion(TIME, record(bit=0, decide_ns=48.0), self.roles, VDD, (0,))
        self.assertIsNone(found["decision_ns"])
        self.assertAlmostEqual(found["o3_strobe_v"], 0.6, delta=0.001)

    def test_en_falling_ends_the_window(self):
        # EN falls at 138 ns: O3's fall at 138.25 ns is EN's doing, not a decision
        wave = record(bit=0, decide_ns=38.5)
        wave["v(en)"] = step(137.5, rising=False)
        found = drive_deck.conversion(TIME, wave, self.roles, VDD, (0,))
        self.assertIsNone(found["decision_ns"])
        wave["v(en)"] = step(145.0, rising=False)
        found = drive_deck.conversion(TIME, wave, self.roles, VDD, (0,))
        self.assertAlmostEqual(found["decision_ns"], 37.75, delta=0.01)

    def test_untimed_gives_the_bit_alone(self):
        wave = record()
        del wave["v(xs2.o3)"]
        self.assertEqual(drive_deck.conversion(TIME, wave, self.roles, VDD, (0,), timed=False), {"bit": 1})
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(higher=(1,)), self.roles, VDD, (0,), timed=False)

    def test_dr_falling_for_a_one_fails(self):
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(dr_falls=True), self.roles, VDD, (0,))

    def test_o3_rising_for_a_zero_fails(self):
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(bit=0, o3_rise=True), self.roles, VDD, (0,))

    def test_decision_after_the_strobe_fails(self):
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(decide_ns=40.0), self.roles, VDD, (0,))

    def test_swapped_release_and_strobe_fail(self):
        wave = record()
        wave["v(stb1)"], wave["v(stb2)"] = wave["v(stb2)"], wave["v(stb1)"]
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, wave, self.roles, VDD, (0,))

    def test_rising_group_fails(self):
        wave = record()
        wave["v(df1)"] = step(100.4)
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, wave, self.roles, VDD, (0,))

    def test_hold_falling_before_the_release_fails(self):
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(hold_fall_ns=90.0), self.roles, VDD, (0,))

    def test_wrong_higher_bit_fails(self):
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(higher=(1,)), self.roles, VDD, (0,))
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, record(), self.roles, VDD, ())

    def test_missing_trace_fails(self):
        wave = record()
        del wave["v(xs2.o3)"]
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, wave, self.roles, VDD, (0,))

    def test_undecided_latch_fails(self):
        wave = record()
        wave["v(dl2)"] = np.full_like(TIME, VDD / 2)
        with self.assertRaises(MeasureError):
            drive_deck.conversion(TIME, wave, self.roles, VDD, (0,))


class RecordFileTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.remove, handle.name)
        return handle.name

    def test_garbled_or_missing_file_fails(self):
        names = drive_deck.names_of(drive_deck.real_vectors(2))
        path = self.write("time " + " ".join(names) + "\n0 1 2\nx y z\n")
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path, names)
        with self.assertRaises(MeasureError):
            measure.read_wrdata(path + ".none", names)

    def test_names_in_order_once(self):
        names = drive_deck.names_of(drive_deck.real_vectors(6))
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(names[:4], ["v(clk)", "v(en)", "v(stb5)", "v(stb6)"])
        self.assertIn("v(df5)", names)
        self.assertIn("v(dl1)", names)


class CompareTest(unittest.TestCase):
    def test_difference_is_real_minus_standin(self):
        ours = {"bit": 1, "decision_ns": 20.0, "spacing_ns": 5.6}
        theirs = {"bit": 1, "decision_ns": 21.5, "spacing_ns": 6.6}
        diff = drive_deck.difference(ours, theirs)
        self.assertAlmostEqual(diff["decision_ns"], 1.5)
        self.assertAlmostEqual(diff["spacing_ns"], 1.0)

    def test_unresolved_gives_no_difference(self):
        diff = drive_deck.difference({"bit": 0, "decision_ns": None}, {"bit": 0, "decision_ns": 30.0})
        self.assertIsNone(diff["decision_ns"])

    def test_other_decisions_fail(self):
        with self.assertRaises(MeasureError):
            drive_deck.difference({"bit": 1, "decision_ns": 20.0}, {"bit": 0, "decision_ns": 20.0})

    def test_within(self):
        self.assertEqual(drive_deck.within([0.1, -0.2], 0.2), 1)
        self.assertEqual(drive_deck.within([0.1, -0.21], 0.2), 0)
        with self.assertRaises(MeasureError):
            drive_deck.within([], 0.2)


class DeckTest(unittest.TestCase):
    def setUp(self):
        with open(drive_deck.TOP) as handle:
            self.top = handle.read()

    def test_core_from_the_top(self):
        lines = drive_deck.core_statements(self.top)
        slices = [line for line in lines if line.lower().startswith("xs")]
        self.assertEqual(len(slices), 6)
        self.assertIn(" BUS2 ", slices[1])
        self.assertIn("STB2 STB1 VBN VBP CAL DF1 VDD VSS", slices[1])
        self.assertTrue(any(line.startswith("cw_df1 DF1 VSS 25f") for line in lines))
        self.assertFalse(any(line.startswith(("cw_bus", "cw_ltap", "xsampler", "xladder", "xlatches"))
                             for line in lines))

    def test_missing_slice_fails(self):
        broken = self.top.replace("xs4 ", "* xs4 ", 1)
        with self.assertRaises(MeasureError):
            drive_deck.core_statements(broken)

    def test_deck_trims_and_input(self):
        trims = {k: 8 for k in range(1, 7)}
        trims[2] = 5
        deck = drive_deck.real_deck("h", "n", 1.8, 1.0, self.top, trims)
        self.assertIn("VT2_0 T2_0 0 {supply}", deck)
        self.assertIn("VT2_1 T2_1 0 0", deck)
        self.assertIn("VT2_2 T2_2 0 {supply}", deck)
        self.assertIn("VT1_3 T1_3 0 {supply}", deck)
        self.assertIn("RIN6 vins BUS6 1k", deck)
        self.assertIn("XCKB ck0 0 0 vddk vddk CLK sky130_fd_sc_hd__buf_2", deck)
        with self.assertRaises(ValueError):
            drive_deck.real_deck("h", "n", 1.8, 1.0, self.top, {1: 8})
        with self.assertRaises(ValueError):
            drive_deck.real_deck("h", "n", 1.8, 1.0, self.top, {**trims, 3: 16})


if __name__ == "__main__":
    unittest.main()
