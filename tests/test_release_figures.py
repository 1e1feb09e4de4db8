import math
import unittest

from itaso import release_figures as rf
from itaso.measure import MeasureError


def found(static=0.1, stepped=-0.4, late=0.5, time_static=(15.0, 14.0), time_stepped=(15.5, 13.0)):
    return {"static": static, "stepped": stepped, "late": late,
            "time_static": list(time_static), "time_stepped": list(time_stepped)}


class SliceTest(unittest.TestCase):
    def test_known_slice(self):
        f = rf.slice_figures(2, found())
        self.assertAlmostEqual(f["shift_2_mv"], -0.5)
        self.assertAlmostEqual(f["late_2_mv"], 0.4)
        self.assertAlmostEqual(f["time_under_2_ns"], 15.5)
        self.assertAlmostEqual(f["time_over_2_ns"], 13.0)
        # the larger change, with its sign: -1.0 ns over the tap against +0.5 under it
        self.assertAlmostEqual(f["dtime_2_ns"], -1.0)

    def test_changes_taken_stepped_less_static(self):
        f = rf.slice_figures(3, found(time_static=(15.5, 13.0), time_stepped=(15.0, 14.0)))
        self.assertAlmostEqual(f["dtime_3_ns"], 1.0)
        f = rf.slice_figures(3, found(static=-0.4, stepped=0.1))
        self.assertAlmostEqual(f["shift_3_mv"], 0.5)

    def test_msb_has_late_only(self):
        f = rf.slice_figures(1, {"static": 0.2, "late": -0.1})
        self.assertEqual(set(f), {"late_1_mv"})
        self.assertAlmostEqual(f["late_1_mv"], -0.3)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises((MeasureError, KeyError)):
            rf.slice_figures(2, {"static": 0.1, "stepped": 0.2})
        with self.assertRaises(MeasureError):
            rf.slice_figures(2, found(stepped=float("nan")))
        with self.assertRaises(MeasureError):
            rf.slice_figures(2, found(time_stepped=(15.0,)))
        with self.assertRaises(MeasureError):
            rf.slice_figures(2, found(time_static=(-3.0, 14.0)))
        with self.assertRaises(MeasureError):
            rf.slice_figures(2, found(late="0.5"))


class CombineTest(unittest.TestCase):
    def test_worst_in_both_orders(self):
        a = rf.slice_figures(2, found(stepped=-2.0))
        b = rf.slice_figures(3, found(stepped=1.0))
        for order in ([a, b], [b, a]):
            f = rf.combine(order)
            self.assertAlmostEqual(f["shift_mv"], -2.1)
            self.assertAlmostEqual(f["late_mv"], 0.4)
        c = rf.slice_figures(4, found(late=-3.0))
        for order in ([a, c], [c, a]):
            self.assertAlmostEqual(rf.combine(order)["late_mv"], -3.1)

    def test_per_slice_kept(self):
        f = rf.combine([rf.slice_figures(1, {"static": 0.0, "late": 0.2}), rf.slice_figures(2, found())])
        self.assertAlmostEqual(f["late_1_mv"], 0.2)
        self.assertAlmostEqual(f["shift_2_mv"], -0.5)
        self.assertTrue(all(math.isfinite(v) for v in f.values()))

    def test_nothing_fails(self):
        with self.assertRaises(MeasureError):
            rf.combine([])
        with self.assertRaises(MeasureError):
            rf.combine([rf.slice_figures(1, {"static": 0.0, "late": 0.2})])
