import unittest

from itaso import offset_search as search


class ModelComparator:
    """Comparator whose threshold moves by step for each trim code, zero at code 7.5.

    While calibrating, the trim array takes half a step off the threshold.
    """

    def __init__(self, offset, step, half_step=True):
        self.offset = offset
        self.step = step
        self.half_step = half_step
        self.calls = 0

    def threshold(self, code, cal=False):
        shift = -self.step / 2 if (cal and self.half_step) else 0.0
        return self.offset + self.step * (code - 7.5) + shift

    def decide(self, code, x=0.0):
        self.calls += 1
        return x > self.threshold(code, cal=True)


class ReadValue(unittest.TestCase):
    def test_last_value_is_taken(self):
        text = "dlv = 1.0e-3\nother = 4\ndlv =  1.799e+00\n"
        self.assertAlmostEqual(search.read_value(text, "dlv"), 1.799)

    def test_name_must_match_whole(self):
        text = "xdlv = 3\ndlv = 2\n"
        self.assertEqual(search.read_value(text, "dlv"), 2.0)

    def test_missing_raises(self):
        with self.assertRaises(search.SearchError):
            search.read_value("tdr = 1\n", "dlv")

    def test_garbled_raises(self):
        with self.assertRaises(search.SearchError):
            search.read_value("dlv = failed\n", "dlv")
        with self.assertRaises(search.SearchError):
            search.read_value("dlv = nan\n", "dlv")


class FindToggle(unittest.TestCase):
    def test_known_toggle(self):
        toggle = search.find_toggle(lambda x: x > 3.217, -10.0, 10.0, 0.01)
        self.assertAlmostEqual(toggle, 3.217, delta=0.01)

    def test_negative_toggle_keeps_its_sign(self):
        toggle = search.find_toggle(lambda x: x > -2.5, -10.0, 10.0, 0.01)
        self.assertAlmostEqual(toggle, -2.5, delta=0.01)

    def test_bracket_is_widened_both_ways(self):
        self.assertAlmostEqual(search.find_toggle(lambda x: x > 37.0, -1.0, 1.0, 0.01), 37.0, delta=0.01)
        self.assertAlmostEqual(search.find_toggle(lambda x: x > -37.0, -1.0, 1.0, 0.01), -37.0, delta=0.01)

    def test_decision_that_never_changes_raises(self):
        with self.assertRaises(search.SearchError):
            search.find_toggle(lambda x: False, -1.0, 1.0, 0.01, max_steps=20)
        with self.assertRaises(search.SearchError):
            search.find_toggle(lambda x: True, -1.0, 1.0, 0.01, max_steps=20)

    def test_bad_bracket_raises(self):
        with self.assertRaises(search.SearchError):
            search.find_toggle(lambda x: x > 0, 1.0, -1.0, 0.01)


class TrimSearch(unittest.TestCase):
    def check(self, offset, step):
        model = ModelComparator(offset, step)
        code = search.trim_search(model.decide)
        self.assertEqual(model.calls, 4)
        residual = model.threshold(code)
        self.assertLessEqual(abs(residual), step / 2 + 1e-9)
        return code

    def test_positive_offset_lowers_the_code(self):
        self.assertEqual(self.check(4.1, 2.0), 5)

    def test_negative_offset_raises_the_code(self):
        self.assertEqual(self.check(-4.1, 2.0), 10)

    def test_zero_offset_lands_beside_the_middle(self):
        self.assertIn(self.check(0.1, 2.0), (7, 8))

    def test_without_half_step_the_residual_sits_below(self):
        for offset in (-4.1, -0.3, 0.3, 4.1):
            model = ModelComparator(offset, 2.0, half_step=False)
            residual = model.threshold(search.trim_search(model.decide))
            self.assertTrue(-2.0 < residual <= 0.0)

    def test_end_codes(self):
        model = ModelComparator(40.0, 2.0)
        self.assertEqual(search.trim_search(model.decide), 0)
        self.assertTrue(search.end_code(0))
        model = ModelComparator(-40.0, 2.0)
        self.assertEqual(search.trim_search(model.decide), 15)
        self.assertTrue(search.end_code(15))
        self.assertFalse(search.end_code(7))


class PredictToggle(unittest.TestCase):
    def test_from_one_point_at_the_given_step(self):
        self.assertAlmostEqual(search.predict_toggle(7, {5: -0.4}, 2.0), 3.6)
        self.assertAlmostEqual(search.predict_toggle(3, {5: -0.4}, 2.0), -4.4)

    def test_along_the_two_nearest_points(self):
        # low codes 1.5 mV apart, 2.5 mV above code 7: the two nearest set the slope
        known = {5: -2.0, 7: 1.0, 8: 3.5}
        self.assertAlmostEqual(search.predict_toggle(0, known, 2.0), -9.5)
        self.assertAlmostEqual(search.predict_toggle(15, known, 2.0), 21.0)
        self.assertAlmostEqual(search.predict_toggle(6, known, 2.0), -0.5)

    def test_measured_code_gives_its_point(self):
        self.assertAlmostEqual(search.predict_toggle(8, {7: 1.0, 8: 3.5}, 2.0), 3.5)

    def test_model_comparator_is_predicted_exactly(self):
        model = ModelComparator(4.6, 1.9)
        known = {code: model.threshold(code) for code in (5, 7, 8)}
        for code in (0, 15):
            self.assertAlmostEqual(search.predict_toggle(code, known, 2.0), model.threshold(code))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(search.SearchError):
            search.predict_toggle(7, {}, 2.0)
        with self.assertRaises(search.SearchError):
            search.predict_toggle(7, {5: float("nan")}, 2.0)
        with self.assertRaises(search.SearchError):
            search.predict_toggle(7, {5: "-0.4"}, 2.0)
        with self.assertRaises(search.SearchError):
            search.predict_toggle(7, {5: -0.4}, float("inf"))


class TrimStep(unittest.TestCase):
    def test_step_from_end_toggles(self):
        model = ModelComparator(1.0, 1.8)
        step = search.trim_step(model.threshold(0), model.threshold(15))
        self.assertAlmostEqual(step, 1.8)

    def test_reversed_polarity_gives_negative_step(self):
        self.assertAlmostEqual(search.trim_step(10.0, -20.0), -2.0)


class SegmentSteps(unittest.TestCase):
    def test_even_map(self):
        model = ModelComparator(1.0, 1.8)
        steps = search.segment_steps(*(model.threshold(code) for code in (0, 7, 8, 15)))
        for step in steps:
            self.assertAlmostEqual(step, 1.8)

    def test_bunched_low_codes(self):
        # low codes 0.4 mV apart, a 5.4 mV step in the middle, 2 mV above
        low, mid, high = search.segment_steps(-8.0, -5.2, 0.2, 14.2)
        self.assertAlmostEqual(low, 0.4)
        self.assertAlmostEqual(mid, 5.4)
        self.assertAlmostEqual(high, 2.0)

    def test_wide_step_in_either_segment(self):
        self.assertAlmostEqual(max(search.segment_steps(0.0, 28.0, 30.0, 44.0)), 4.0)
        self.assertAlmostEqual(max(search.segment_steps(0.0, 14.0, 16.0, 44.0)), 4.0)
        self.assertAlmostEqual(min(search.segment_steps(0.0, 7.0, 9.0, 30.0)), 1.0)
        self.assertAlmostEqual(min(search.segment_steps(0.0, 21.0, 23.0, 30.0)), 1.0)

    def test_falling_map_fails(self):
        with self.assertRaises(search.SearchError):
            search.segment_steps(14.0, 7.0, 8.0, 0.0)

    def test_missing_point_fails(self):
        with self.assertRaises(search.SearchError):
            search.segment_steps(0.0, float("nan"), 8.0, 15.0)


if __name__ == "__main__":
    unittest.main()
