import math
import os
import re
import tempfile
import unittest

from itaso import cap_ratio as cr

IDEAL = [2.0 ** -j for j in range(1, 7)]


def network(units, vref=1.0, gain=0.9, offset=0.0):
    """Nulls and top-plate steps of a network of the given group sizes (plus one dummy unit).

    The top plate steps by gain (null - vin) at the start of a conversion, less offset.
    """
    total = sum(units) + 1.0
    nulls = [0.0] + [vref * size / total for size in units]
    nulls = [null + offset / gain for null in nulls]

    def step(pattern, vin):
        return gain * (nulls[pattern] - vin)
    return nulls, step


class ReadValues(unittest.TestCase):
    def test_meas_lines(self):
        text = "vbn    0\nvb0                 =  -3.679139e-04\nva0 =  1.457483e-03 at= 4e-08\n"
        values = cr.read_values(text, ["vb0", "va0"])
        self.assertAlmostEqual(values["vb0"], -3.679139e-04)
        self.assertAlmostEqual(values["va0"], 1.457483e-03)

    def test_name_must_match_whole(self):
        self.assertEqual(cr.read_values("vb10 = 5\nvb1 = 2\n", ["vb1"])["vb1"], 2.0)

    def test_missing_raises(self):
        with self.assertRaises(cr.CapRatioError):
            cr.read_values("vb0 = 1\n", ["vb0", "va0"])

    def test_garbled_raises(self):
        for text in ("va0 = failed\n", "va0 = nan\n", "va0 = \n"):
            with self.assertRaises(cr.CapRatioError):
                cr.read_values(text, ["va0"])

    def test_repeated_raises(self):
        with self.assertRaises(cr.CapRatioError):
            cr.read_values("va0 = 1\nva0 = 2\n", ["va0"])


class Nulls(unittest.TestCase):
    def test_known_null_and_gain(self):
        # top plate moves 0.9 (0.0123 - vin): inputs 10 mV and 14 mV give +2.07 mV and -1.53 mV
        self.assertAlmostEqual(cr.top_gain(0.010, 0.00207, 0.014, -0.00153), 0.9, places=9)
        self.assertAlmostEqual(cr.null_input(0.010, 0.00207, 0.014, -0.00153), 0.0123, places=9)
        # the same in the other order
        self.assertAlmostEqual(cr.null_input(0.014, -0.00153, 0.010, 0.00207), 0.0123, places=9)

    def test_null_from_step(self):
        # 0.5 V sampled, top plate up by 0.45 mV at gain 0.9: the null is 0.5005 V
        self.assertAlmostEqual(cr.null_from_step(0.5, 0.00045, 0.9), 0.5005, places=9)
        self.assertAlmostEqual(cr.null_from_step(0.5, -0.00045, 0.9), 0.4995, places=9)

    def test_rising_step_is_no_network(self):
        # a top plate that rises with the input, or does not move, is no working network
        with self.assertRaises(cr.CapRatioError):
            cr.top_gain(0.010, -0.00207, 0.014, 0.00153)
        with self.assertRaises(cr.CapRatioError):
            cr.top_gain(0.010, 0.001, 0.014, 0.001)
        with self.assertRaises(cr.CapRatioError):
            cr.null_from_step(0.5, 0.0, 2.0)

    def test_bad_inputs_raise(self):
        with self.assertRaises(cr.CapRatioError):
            cr.top_gain(0.01, 0.001, 0.01, -0.001)
        with self.assertRaises(cr.CapRatioError):
            cr.null_input(0.01, float("nan"), 0.014, -0.001)
        with self.assertRaises(cr.CapRatioError):
            cr.null_from_step("x", 0.0, 0.9)


class Ratios(unittest.TestCase):
    def test_ideal_network(self):
        nulls, _ = network([32, 16, 8, 4, 2, 1])
        r = cr.ratios(nulls, 1.0)
        for value, ideal in zip(r, IDEAL):
            self.assertAlmostEqual(value, ideal, places=12)

    def test_shared_offset_drops_out(self):
        # an offset common to every pattern (injection, drift) must not reach the ratios
        nulls, _ = network([32, 16, 8, 4, 2, 1], offset=0.0037)
        for value, ideal in zip(cr.ratios(nulls, 1.0), IDEAL):
            self.assertAlmostEqual(value, ideal, places=12)

    def test_scales_with_vref(self):
        nulls, _ = network([33, 16, 8, 4, 2, 1], vref=1.2)
        self.assertAlmostEqual(cr.ratios(nulls, 1.2)[0], 33 / 65, places=12)

    def test_bench_path_from_steps(self):
        # the bench's own path: pattern 0 at +-2 mV gives null and gain, the others one step each
        nulls, step = network([32, 17, 8, 4, 2, 1], gain=0.91, offset=-0.0005)
        gain = cr.top_gain(-0.002, step(0, -0.002), 0.002, step(0, 0.002))
        found = [cr.null_input(-0.002, step(0, -0.002), 0.002, step(0, 0.002))]
        for pattern, ideal in enumerate(IDEAL, start=1):
            found.append(cr.null_from_step(ideal, step(pattern, ideal), gain))
        r = cr.ratios(found, 1.0)
        self.assertAlmostEqual(gain, 0.91, places=9)
        self.assertAlmostEqual(r[1], 17 / 65, places=9)
        self.assertAlmostEqual(r[0], 32 / 65, places=9)

    def test_wrong_count_or_garbled_raises(self):
        with self.assertRaises(cr.CapRatioError):
            cr.ratios([0.0, 0.5, 0.25], 1.0)
        with self.assertRaises(cr.CapRatioError):
            cr.ratios([0.0, 0.5, 0.25, None, 0.0625, 0.03125, 0.015625], 1.0)
        with self.assertRaises(cr.CapRatioError):
            cr.ratios([0.0] * 7, 0.0)


class Figures(unittest.TestCase):
    def test_ideal_ratios_give_zero(self):
        self.assertAlmostEqual(cr.ratio_err_pct(IDEAL), 0.0, places=9)
        self.assertAlmostEqual(cr.mid_shift_mv(IDEAL, 1.0), 0.0, places=9)
        self.assertAlmostEqual(cr.threshold_err_mv(IDEAL, 1.0), 0.0, places=9)

    def test_mid_shift_known_and_signed(self):
        r = list(IDEAL)
        r[0] = 0.5012
        self.assertAlmostEqual(cr.mid_shift_mv(r, 1.0), 1.2, places=9)
        r[0] = 0.4988
        self.assertAlmostEqual(cr.mid_shift_mv(r, 1.0), -1.2, places=9)
        self.assertAlmostEqual(cr.mid_shift_mv(r, 2.0), -2.4, places=9)

    def test_ratio_error_picks_worst_either_order(self):
        a = [0.5 * 1.001, 0.25 * 0.997, 0.125, 0.0625, 0.03125, 0.015625]   # 0.1 % and -0.3 %
        b = [0.5 * 0.997, 0.25 * 1.001, 0.125, 0.0625, 0.03125, 0.015625]
        self.assertAlmostEqual(cr.ratio_err_pct(a), 0.3, places=9)
        self.assertAlmostEqual(cr.ratio_err_pct(b), 0.3, places=9)
        # the LSB group counts relative to its own ideal, 1/64
        c = list(IDEAL)
        c[5] = 0.015625 * 1.02
        self.assertAlmostEqual(cr.ratio_err_pct(c), 2.0, places=9)

    def test_thresholds_known(self):
        levels = cr.thresholds(IDEAL, 1.0)
        self.assertEqual(len(levels), 63)
        for code, level in enumerate(levels, start=1):
            self.assertAlmostEqual(level, code / 64, places=12)
        # code 32 is r_1 alone, code 48 is r_1 + r_2, code 1 is r_6
        r = [0.501, 0.2505, 0.125, 0.0625, 0.03125, 0.0157]
        levels = cr.thresholds(r, 1.0)
        self.assertAlmostEqual(levels[31], 0.501, places=12)
        self.assertAlmostEqual(levels[47], 0.7515, places=12)
        self.assertAlmostEqual(levels[0], 0.0157, places=12)
        self.assertAlmostEqual(levels[62], sum(r), places=12)

    def test_threshold_error_worst_boundary(self):
        # r_1 high by 1 mV and r_2 high by 0.5 mV: worst at codes 48..63, 1.5 mV
        r = list(IDEAL)
        r[0] += 0.001
        r[1] += 0.0005
        self.assertAlmostEqual(cr.threshold_err_mv(r, 1.0), 1.5, places=9)
        # errors of opposite sign partly cancel where both bits are set: worst is r_1's, 1 mV
        r[1] = IDEAL[1] - 0.0005
        self.assertAlmostEqual(cr.threshold_err_mv(r, 1.0), 1.0, places=9)
        # the same magnitudes with the signs swapped give the same worst
        r = [IDEAL[0] - 0.001, IDEAL[1] + 0.0005] + IDEAL[2:]
        self.assertAlmostEqual(cr.threshold_err_mv(r, 1.0), 1.0, places=9)
        # a worst in a low group, the other order: r_6 off by 0.8 mV, r_1 by 0.3 mV, worst 1.1 mV
        r = [IDEAL[0] + 0.0003] + IDEAL[1:5] + [IDEAL[5] + 0.0008]
        self.assertAlmostEqual(cr.threshold_err_mv(r, 1.0), 1.1, places=9)
        r = [IDEAL[0] - 0.0008] + IDEAL[1:5] + [IDEAL[5] - 0.0003]
        self.assertAlmostEqual(cr.threshold_err_mv(r, 1.0), 1.1, places=9)

    def test_garbled_ratios_raise(self):
        for bad in (IDEAL[:5], IDEAL + [0.01], [float("nan")] + IDEAL[1:], [-0.5] + IDEAL[1:],
                    ["x"] + IDEAL[1:]):
            with self.assertRaises(cr.CapRatioError):
                cr.ratio_err_pct(bad)
            with self.assertRaises(cr.CapRatioError):
                cr.threshold_err_mv(bad, 1.0)
            with self.assertRaises(cr.CapRatioError):
                cr.mid_shift_mv(bad, 1.0)
        with self.assertRaises(cr.CapRatioError):
            cr.threshold_err_mv(IDEAL, float("inf"))


def printed_reads(runs, units, gain=0.9, settle_v=(0.0,) * 8, missing=None):
    """The text ngspice prints for the bench's reads, from a network of the given group sizes:
    the top plate sits at 0.6 V before CNV and steps by gain (null - vin); settle_v[i] is how
    much conversion i still moves between the two late reads."""
    nulls, step = network(units, gain=gain)
    lines = []
    for index, (pattern, vin) in enumerate(runs):
        after = 0.6 + step(pattern, vin)
        reads = {"vb": 0.6, "vs": after - settle_v[index], "va": after}
        for kind, value in reads.items():
            name = "%s%d" % (kind, index)
            if name != missing:
                lines.append("%s                 =  %.12e" % (name, value))
    return "\n".join(lines) + "\n"


class Bench(unittest.TestCase):
    def test_conversions(self):
        self.assertEqual(cr.conversions(1.0), [(0, -0.002), (0, 0.002), (1, 0.5), (2, 0.25), (3, 0.125),
                                              (4, 0.0625), (5, 0.03125), (6, 0.015625)])
        self.assertEqual(cr.conversions(1.2)[2], (1, 0.6))

    def test_deck(self):
        runs = cr.conversions(1.0)
        with tempfile.TemporaryDirectory() as folder:
            path = cr.write_deck(folder, "/kit/header.spice", "/run/cells.spice", 1.8, runs)
            self.assertEqual(path, os.path.join(folder, "cap_ratio.sp"))
            with open(path) as handle:
                text = handle.read()
        self.assertIn(".include /kit/header.spice\n.include /run/cells.spice\n", text)
        self.assertIn("tran 1n 360n\n", text)
        self.assertIn("meas tran va7 find v(xs.top) at=355n", text)
        self.assertEqual(len(re.findall(r"^meas tran (vb|vs|va)\d ", text, re.M)), 24)
        # group 3 is at VDD only in conversion 4, where pattern 3 runs
        points = re.search(r"^VG3 g3 0 pwl\((.*)\)$", text, re.M).group(1).split()
        times = [float(t.rstrip("n")) for t in points[0::2]]
        levels = [float(v) for v in points[1::2]]
        for index in range(len(runs)):
            middle = index * cr.CYCLE + cr.T_CNV + 5
            level = next(v for t, v in reversed(list(zip(times, levels))) if t <= middle)
            self.assertEqual(level, 1.8 if index == 4 else 0.0, index)

    def test_analyse_known_network(self):
        runs = cr.conversions(1.0)
        figures = cr.analyse(printed_reads(runs, [32, 17, 8, 4, 2, 1], gain=0.85), runs, 1.0)
        self.assertAlmostEqual(figures["gain"], 0.85, places=9)
        self.assertAlmostEqual(figures["r"][1], 17 / 65, places=9)
        self.assertAlmostEqual(figures["r"][0], 32 / 65, places=9)
        self.assertAlmostEqual(figures["threshold_err_mv"], cr.threshold_err_mv(figures["r"], 1.0), places=12)
        self.assertAlmostEqual(figures["mid_shift_mv"], 1e3 * (32 / 65 - 0.5), places=6)

    def test_settle_is_worst_either_order(self):
        runs = cr.conversions(1.0)
        for settle in ((5e-6,) + (0.0,) * 6 + (-12e-6,), (12e-6,) + (0.0,) * 6 + (5e-6,)):
            with self.subTest(settle=settle):
                figures = cr.analyse(printed_reads(runs, [32, 16, 8, 4, 2, 1], settle_v=settle), runs, 1.0)
                self.assertAlmostEqual(figures["settle"], 12e-6, places=12)

    def test_analyse_fails(self):
        runs = cr.conversions(1.0)
        moving = (0.0,) * 7 + (30e-6,)
        for text in (printed_reads(runs, [32, 16, 8, 4, 2, 1], settle_v=moving),
                     printed_reads(runs, [32, 16, 8, 4, 2, 1], missing="va5"),
                     printed_reads(runs, [32, 16, 8, 4, 2, 1]).replace("vb3", "vb3 = failed\nvbx"),
                     printed_reads(runs, [32, 16, 8, 4, 2, 1], gain=-0.5)):
            with self.assertRaises(cr.CapRatioError):
                cr.analyse(text, runs, 1.0)


if __name__ == "__main__":
    unittest.main()
