import unittest

from itaso import convergence
from itaso.convergence import ConvergenceError


def output(**changes):
    figures = {"reltol": 0.001, "power_uw": 52.0, "code_err_lsb": 0}
    for code, latency, margin in ((7, 280.0, 12.0), (15, 300.0, -25.0), (33, 290.0, 8.0)):
        figures["code_%02d" % code] = code
        figures["latency_%02d_ns" % code] = latency
        figures["margin_%02d_ns" % code] = margin
    for k in range(1, 7):
        figures["trim%d" % k] = 7
    figures.update(changes)
    lines = ["ngspice banner", "note: model codes that differ: none"]
    lines += ["%s = %s" % (name, value) for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def compare(loose, tight):
    return convergence.compare(convergence.read_figures(loose), convergence.read_figures(tight))


class ReadTest(unittest.TestCase):
    def test_reads_numbers_and_skips_other_lines(self):
        figures = convergence.read_figures(output())
        self.assertEqual(figures["trim3"], 7)
        self.assertEqual(figures["margin_15_ns"], -25.0)
        self.assertNotIn("note", figures)

    def test_garbled_value_fails(self):
        with self.assertRaises(ConvergenceError):
            convergence.read_figures(output(power_uw="52..0"))

    def test_empty_output_fails(self):
        with self.assertRaises(ConvergenceError):
            convergence.read_figures("ngspice banner\n")


class CompareTest(unittest.TestCase):
    def test_same_run_holds(self):
        rows, held = compare(output(), output(reltol=0.0003))
        self.assertTrue(held)
        # the late level's code and margin are printed, not judged
        judged = {row[0]: row[3] for row in rows}
        self.assertIsNone(judged["code_15"])
        self.assertEqual(judged["code_33"], 0)

    def test_latency_just_inside_and_outside(self):
        self.assertTrue(compare(output(), output(latency_07_ns=280.9))[1])
        self.assertFalse(compare(output(), output(latency_07_ns=281.2))[1])
        self.assertFalse(compare(output(latency_07_ns=281.2), output())[1])

    def test_power_bound_is_one_percent_either_way(self):
        self.assertTrue(compare(output(), output(power_uw=52.5))[1])
        self.assertFalse(compare(output(), output(power_uw=52.6))[1])
        self.assertFalse(compare(output(), output(power_uw=51.4))[1])

    def test_code_of_a_timely_level_must_match(self):
        self.assertFalse(compare(output(), output(code_33=34))[1])
        self.assertFalse(compare(output(code_33=34), output())[1])

    def test_late_level_in_either_run_is_not_judged(self):
        # code 7 late in the tighter run only, code 15 late in both
        rows, held = compare(output(), output(margin_07_ns=-3.0, code_07=8, code_15=16))
        self.assertTrue(held)
        rows, held = compare(output(margin_07_ns=-3.0, code_07=8), output())
        self.assertTrue(held)

    def test_positive_margin_that_moves_fails(self):
        self.assertFalse(compare(output(), output(margin_33_ns=9.5))[1])
        self.assertTrue(compare(output(), output(margin_33_ns=8.9))[1])

    def test_trim_within_one_code(self):
        self.assertTrue(compare(output(), output(trim3=6))[1])
        self.assertTrue(compare(output(), output(trim3=8))[1])
        self.assertFalse(compare(output(), output(trim3=9))[1])

    def test_missing_level_in_tighter_run_fails(self):
        text = "\n".join(line for line in output().splitlines() if not line.startswith("latency_33"))
        with self.assertRaisesRegex(ConvergenceError, "latency_33"):
            compare(output(), text)

    def test_run_without_levels_fails(self):
        with self.assertRaises(ConvergenceError):
            compare("power_uw = 1\n", output())


if __name__ == "__main__":
    unittest.main()
