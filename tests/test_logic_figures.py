import unittest

from itaso import logic_figures as lf

CALIBRATION = """case zero: 27 clocks, codes 8 8 8 8 8 8
case positive: 27 clocks, codes 8 7 6 4 2 0
cut: trim 8886b5 before the reset, 888888 after
failures = 0
cal_clocks = 27
checks = 1556
benches/logic/cal_ctrl_tb.sv:221: $finish called at 6966000 (1ps)
"""

RESET = """failures = 0
checks = 61
unknown_outputs = 0
"""

RESET_UNKNOWN = """FAIL: 24 output bits unknown in reset with the clock stopped: cal 0 tap 000000 trim xxxxxx cal_done 0
FAIL: 24 output bits unknown in reset with the clock running: cal 0 tap 000000 trim xxxxxx cal_done 0
failures = 2
checks = 61
unknown_outputs = 48
"""


def calibration(first, second, worst, fails=()):
    lines = ["case first: %d clocks, codes 8 8 8 8 8 8" % first,
             "case second: %d clocks, codes 8 8 8 8 8 8" % second]
    lines += ["FAIL: %s" % what for what in fails]
    lines += ["failures = %d" % len(fails), "cal_clocks = %d" % worst, "checks = 100"]
    return "\n".join(lines) + "\n"


class ReadCounts(unittest.TestCase):
    def test_known_text(self):
        counts = lf.read_counts(CALIBRATION, ["failures", "cal_clocks", "checks"])
        self.assertEqual(counts, {"failures": 0, "cal_clocks": 27, "checks": 1556})

    def test_name_must_match_whole(self):
        self.assertEqual(lf.read_counts("checks_run = 5\nchecks = 2\n", ["checks"])["checks"], 2)

    def test_missing_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.read_counts("failures = 0\n", ["failures", "checks"])

    def test_repeated_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.read_counts("failures = 0\nfailures = 0\n", ["failures"])

    def test_garbled_raises(self):
        for text in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures = \n",
                     "failures = 3 4\n", "failures = nan\n"):
            with self.assertRaises(lf.LogicFiguresError):
                lf.read_counts(text, ["failures"])


class CaseClocks(unittest.TestCase):
    def test_known_text(self):
        self.assertEqual(lf.case_clocks(CALIBRATION), {"zero": 27, "positive": 27})

    def test_repeated_case_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.case_clocks("case zero: 27 clocks\ncase zero: 27 clocks\n")

    def test_garbled_case_raises(self):
        for text in ("case zero: many clocks\n", "case zero: 27\n", "case zero: -3 clocks\n"):
            with self.assertRaises(lf.LogicFiguresError):
                lf.case_clocks(text)

    def test_no_case_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.case_clocks("failures = 0\n")


class Calibration(unittest.TestCase):
    def test_known_text(self):
        self.assertEqual(lf.calibration_figures(CALIBRATION),
                         {"failures": 0, "checks": 1556, "cal_clocks": 27})

    def test_worst_in_both_orders(self):
        self.assertEqual(lf.calibration_figures(calibration(27, 31, 31))["cal_clocks"], 31)
        self.assertEqual(lf.calibration_figures(calibration(31, 27, 31))["cal_clocks"], 31)

    def test_worst_that_is_not_the_most_raises(self):
        for text in (calibration(27, 31, 27), calibration(31, 27, 27), calibration(27, 27, 31)):
            with self.assertRaises(lf.LogicFiguresError):
                lf.calibration_figures(text)

    def test_fail_lines_counted(self):
        text = calibration(27, 27, 27, ["zero: comparator 2, offset 0 uV, code 9 leaves the threshold "
                                        "1800 uV from its tap", "zero: cal 1 after cal_done"])
        self.assertEqual(lf.calibration_figures(text)["failures"], 2)

    def test_fail_lines_that_disagree_raise(self):
        text = calibration(27, 27, 27, ["zero: cal 1 after cal_done"])
        for count in ("0", "2"):
            wrong = text.replace("failures = 1", "failures = " + count)
            with self.assertRaises(lf.LogicFiguresError):
                lf.calibration_figures(wrong)

    def test_no_check_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.calibration_figures(CALIBRATION.replace("checks = 1556", "checks = 0"))

    def test_missing_line_raises(self):
        for name in ("failures", "cal_clocks", "checks"):
            text = "\n".join(line for line in CALIBRATION.splitlines() if not line.startswith(name))
            with self.assertRaises(lf.LogicFiguresError):
                lf.calibration_figures(text)


class Reset(unittest.TestCase):
    def test_known_text(self):
        self.assertEqual(lf.reset_figures(RESET), {"failures": 0, "checks": 61, "unknown_outputs": 0})
        self.assertEqual(lf.reset_figures(RESET_UNKNOWN)["unknown_outputs"], 48)

    def test_unknown_without_failure_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.reset_figures(RESET.replace("unknown_outputs = 0", "unknown_outputs = 3"))

    def test_repeated_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.reset_figures(RESET + "unknown_outputs = 0\n")


class Both(unittest.TestCase):
    def test_failures_add_up(self):
        figures = lf.logic_figures([calibration(27, 29, 29, ["zero: cal 1 after cal_done"])], RESET_UNKNOWN)
        self.assertEqual(figures, {"failures": 3, "cal_clocks": 29, "unknown_outputs": 48, "checks": 161})

    def test_trim_steps_add_up(self):
        # three steps: failures and checks add, the most clocks is taken, in both orders
        one = calibration(27, 29, 29, ["zero: cal 1 after cal_done"])
        other = calibration(27, 31, 31)
        for texts in ([one, other, CALIBRATION], [CALIBRATION, other, one]):
            figures = lf.logic_figures(texts, RESET)
            self.assertEqual(figures["cal_clocks"], 31)
            self.assertEqual(figures["failures"], 1)
            single = [lf.calibration_figures(text)["checks"] for text in texts]
            self.assertEqual(figures["checks"], sum(single) + lf.reset_figures(RESET)["checks"])

    def test_no_calibration_raises(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.logic_figures([], RESET)
        with self.assertRaises(lf.LogicFiguresError):
            lf.logic_figures(CALIBRATION, RESET)

    def test_outputs_swapped_raise(self):
        with self.assertRaises(lf.LogicFiguresError):
            lf.logic_figures([RESET], CALIBRATION)


if __name__ == "__main__":
    unittest.main()
