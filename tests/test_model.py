import dataclasses
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from itaso import model_params as mp
from model import converter as cv

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 1.0 / 64


def ideal_values(**changes):
    values = cv.Parameters.ideal(1.0).values()
    values.update({f"avail{k}_ns": 1e6 for k in cv.SLICES})
    values.update(changes)
    return values


def with_offset(slice_number, offset_v):
    params = cv.Parameters.ideal(1.0)
    offsets = list(params.offsets_v)
    offsets[slice_number - 1] = offset_v
    return dataclasses.replace(params, offsets_v=tuple(offsets), offsets_high_v=tuple(offsets))


def with_ratio(slice_number, ratio):
    params = cv.Parameters.ideal(1.0)
    ratios = list(params.ratios)
    ratios[slice_number - 1] = ratio
    return dataclasses.replace(params, ratios=tuple(ratios))


class Ideal(unittest.TestCase):
    def test_transfer_is_floor(self):
        vin = (np.arange(64 * 10) + 0.5) / (64 * 10)
        np.testing.assert_array_equal(cv.transfer(cv.Parameters.ideal(1.0), vin),
                                      np.floor(vin * 64))

    def test_transfer_scales_with_vref(self):
        vin = (np.arange(64 * 10) + 0.5) / (64 * 10) * 1.2
        np.testing.assert_array_equal(cv.transfer(cv.Parameters.ideal(1.2), vin),
                                      np.floor(vin / 1.2 * 64))

    def test_sndr(self):
        amplitude = 0.49
        # noise LSB^2/12 against a sine of amplitude A: 6.02 N + 1.76 + 20 log10(A / (VREF/2))
        expected = 6.02 * 6 + 1.76 + 20 * math.log10(amplitude / 0.5)
        sndr_db, enob = cv.sine_test(cv.Parameters.ideal(1.0), amplitude=amplitude)
        self.assertAlmostEqual(sndr_db, expected, delta=0.2)
        self.assertAlmostEqual(enob, (sndr_db - 1.76) / 6.02)

    def test_linearity(self):
        result = cv.linearity(cv.Parameters.ideal(1.0))
        self.assertAlmostEqual(result.dnl_lsb, 0.0, delta=1e-9)
        self.assertAlmostEqual(result.inl_lsb, 0.0, delta=1e-9)
        self.assertTrue(np.isnan(result.dnl[0]) and np.isnan(result.dnl[63]))


class Static(unittest.TestCase):
    def test_missing_code(self):
        # slice 1 at 33.5 LSB: code 32 would be [33.5, 33) LSB, code 31 is 2.5 LSB wide
        result = cv.linearity(with_offset(1, 1.5 * LSB))
        self.assertAlmostEqual(result.dnl[32], -1.0, delta=1e-9)
        self.assertAlmostEqual(result.dnl[31], 1.5, delta=0.01)
        self.assertAlmostEqual(result.dnl_lsb, 1.5, delta=0.01)

    def test_offset_on_slice_1(self):
        # boundary 32 moves by x: code 31 is 1 + x wide, code 32 is 1 - x
        for x in (0.3, -0.3):
            with self.subTest(x=x):
                result = cv.linearity(with_offset(1, x * LSB))
                self.assertAlmostEqual(result.dnl[32], -x, delta=0.01)
                self.assertAlmostEqual(result.dnl[31], x, delta=0.01)
                self.assertAlmostEqual(result.inl[32], x, delta=0.01)
                self.assertAlmostEqual(result.dnl[33], 0.0, delta=0.01)

    def test_ratio_error_on_slice_1(self):
        # r1 = 1/2 - e moves boundaries 32..63 down by 64 e LSB: code 31 is 1 - 64 e wide, and the
        # endpoint LSB over codes 1..62 is (62 - 64 e) / 62
        for error in (0.005, -0.005):
            with self.subTest(error=error):
                width = 1 - 64 * error
                lsb = (62 - 64 * error) / 62
                result = cv.linearity(with_ratio(1, 0.5 - error))
                self.assertAlmostEqual(result.dnl[31], width / lsb - 1, delta=0.01)
                self.assertAlmostEqual(result.dnl[40], 1 / lsb - 1, delta=0.01)

    def test_offset_on_slice_6_moves_odd_boundaries(self):
        result = cv.linearity(with_offset(6, 0.25 * LSB))
        self.assertAlmostEqual(result.dnl[10], 0.25, delta=0.01)
        self.assertAlmostEqual(result.dnl[11], -0.25, delta=0.01)


class Slack(unittest.TestCase):
    def test_slack_per_slice(self):
        # 31.4 ns at half an LSB against windows of 35.79 and 30.2 ns: +4.39 and -1.2 ns
        params = dataclasses.replace(cv.Parameters.ideal(1.0), delay_ref_ns=31.4,
                                     available_ns=(35.79, 30.2, 40.0, 31.4, 36.0, 37.0))
        expected = (4.39, -1.2, 8.6, 0.0, 4.6, 5.6)
        for slack, value in zip(cv.decision_slack_ns(params), expected):
            self.assertAlmostEqual(slack, value, places=9)

    def test_no_late_rule(self):
        # a delay far beyond every window leaves the decisions alone: the toggles hold lateness
        late = dataclasses.replace(cv.Parameters.ideal(1.0), delay_ref_ns=100.0, available_ns=(1.0,) * cv.BITS)
        vin = (np.arange(64 * 10) + 0.5) / (64 * 10)
        np.testing.assert_array_equal(cv.convert(late, vin), np.floor(vin * 64))
        self.assertTrue(all(slack < 0 for slack in cv.decision_slack_ns(late)))


class Noise(unittest.TestCase):
    def setUp(self):
        self.params = dataclasses.replace(cv.Parameters.ideal(1.0), noise_v=300e-6, ktc_v=150e-6)
        self.vin = np.linspace(0.0, 1.0, 5000)

    def test_fixed_seed_repeats(self):
        first = cv.convert(self.params, self.vin, np.random.default_rng(7))
        second = cv.convert(self.params, self.vin, np.random.default_rng(7))
        other = cv.convert(self.params, self.vin, np.random.default_rng(8))
        np.testing.assert_array_equal(first, second)
        self.assertFalse(np.array_equal(first, other))
        self.assertEqual(cv.sine_test(self.params), cv.sine_test(self.params))

    def test_no_rng_no_noise(self):
        np.testing.assert_array_equal(cv.convert(self.params, self.vin),
                                      cv.convert(cv.Parameters.ideal(1.0), self.vin))

    def test_noise_lowers_sndr(self):
        ideal = cv.sine_test(cv.Parameters.ideal(1.0)).sndr_db
        noisy = dataclasses.replace(self.params, noise_v=5e-3)
        self.assertLess(cv.sine_test(noisy).sndr_db, ideal - 1.0)


class Values(unittest.TestCase):
    def test_good(self):
        params = cv.Parameters.from_values(ideal_values(r1=0.49, off6_v=3e-3))
        self.assertEqual(params.ratios[0], 0.49)
        self.assertEqual(params.offsets_v[5], 3e-3)
        self.assertEqual(params.available_ns, (1e6,) * 6)

    def test_bad(self):
        cases = {
            "missing": ideal_values(),
            "text": ideal_values(r2="0.25"),
            "none": ideal_values(noise_v=None),
            "bool": ideal_values(vref=True),
            "nan": ideal_values(off3_v=math.nan),
            "inf": ideal_values(avail2_ns=math.inf),
            "ratio 25 % off": ideal_values(r3=0.125 * 1.25),
            "ratio negative": ideal_values(r6=-1 / 64),
            "noise negative": ideal_values(noise_v=-1e-6),
            "noise in uV": ideal_values(noise_v=300.0),
            "vref zero": ideal_values(vref=0.0),
            "delay zero": ideal_values(delay_ref_ns=0.0),
            "msb's second offset": ideal_values(off1_high_v=0.0),
            "high offset beyond vref/8": ideal_values(off4_high_v=0.2),
            "available zero": ideal_values(avail4_ns=0.0),
            "unknown": ideal_values(of1_v=0.0),
        }
        del cases["missing"]["r3"]
        for name, values in cases.items():
            with self.subTest(name):
                with self.assertRaises(cv.ModelError):
                    cv.Parameters.from_values(values)


class Cli(unittest.TestCase):
    def run_cli(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.remove, handle.name)
        return subprocess.run([sys.executable, "-m", "model.converter", handle.name],
                              cwd=ROOT, capture_output=True, text=True)

    @staticmethod
    def file_text(values):
        return "# parameters\n" + "".join(f"{name} = {value!r}\n" for name, value in values.items())

    def test_good_file(self):
        result = self.run_cli(self.file_text(ideal_values()))
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        for name in ("sndr_db", "enob", "dnl_lsb", "inl_lsb", "noise_uv_est", "ktc_uv"):
            self.assertTrue(math.isfinite(float(figures[name])), name)
        self.assertAlmostEqual(float(figures["sndr_db"]), 37.7, delta=0.2)
        self.assertEqual(float(figures["param_r1"]), 0.5)
        self.assertEqual(float(figures["decision_slack1_ns"]), 1e6 - 1.0)
        self.assertIn("note:", result.stdout)
        self.assertIn(".noise", result.stdout)

    def test_bad_files(self):
        missing = ideal_values()
        del missing["ktc_v"]
        cases = {
            "garbled": self.file_text(ideal_values()) + "r1 0.5\n",
            "not a number": self.file_text(ideal_values()).replace("r2 = 0.25", "r2 = 0.25x"),
            "twice": self.file_text(ideal_values()) + "r1 = 0.5\n",
            "missing": self.file_text(missing),
            "nan": self.file_text(ideal_values(noise_v=math.nan)),
        }
        for name, text in cases.items():
            with self.subTest(name):
                result = self.run_cli(text)
                self.assertNotEqual(result.returncode, 0)
                self.assertIn("error", result.stderr)
                self.assertNotIn("sndr_db", result.stdout)

    def test_no_file(self):
        result = subprocess.run([sys.executable, "-m", "model.converter", "/nonexistent/params"],
                                cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


class Wiring(unittest.TestCase):
    def test_canonical_matches_equation(self):
        np.testing.assert_array_equal(cv.convert(cv.Parameters.ideal(1.0), [0.6]), [38])

    def test_swapped_higher_bits(self):
        # slice 3 on D2, D1: at 0.6 V (D1 1, D2 0) its threshold falls from 0.625 to 0.375 V
        wiring = cv.canonical_wiring()
        wiring[3] = ("D2", "D1", "VDD", "VSS", "VSS", "VSS")
        params = dataclasses.replace(cv.Parameters.ideal(1.0), wiring=wiring)
        np.testing.assert_array_equal(cv.convert(params, [0.6, 0.3, 0.9]), [40, 19, 57])

    def test_bad_wiring(self):
        for k, inputs in ((3, ("D4", "D1", "VDD", "VSS", "VSS", "VSS")),
                          (2, ("D1", "VDD", "VSS", "VSS", "VSS")),
                          (2, ("D1", "VDD", "VSS", "VSS", "VSS", "X"))):
            wiring = cv.canonical_wiring()
            wiring[k] = inputs
            with self.assertRaises(cv.ModelError):
                dataclasses.replace(cv.Parameters.ideal(1.0), wiring=wiring)


def keyed(k, off_v, off_high_v):
    """Ideal parameters with slice k's two offsets."""
    params = cv.Parameters.ideal(1.0)
    offsets, highs = list(params.offsets_v), list(params.offsets_high_v)
    offsets[k - 1], highs[k - 1] = off_v, off_high_v
    return dataclasses.replace(params, offsets_v=tuple(offsets), offsets_high_v=tuple(highs))


class KeyedOffset(unittest.TestCase):
    def test_slice_2_on_d1(self):
        # -10 mV with D1 = 0 (tap VREF/4), none with D1 = 1 (tap 3 VREF/4)
        params = keyed(2, -10e-3, 0.0)
        self.assertAlmostEqual(float(cv.threshold_v(params, 2, [np.array(False)])), 0.24, places=9)
        self.assertAlmostEqual(float(cv.threshold_v(params, 2, [np.array(True)])), 0.75, places=9)
        np.testing.assert_array_equal(cv.convert(params, [0.2405, 0.7495]), [16, 47])

    def test_swapped_signs(self):
        params = keyed(2, 0.0, -10e-3)
        np.testing.assert_array_equal(cv.convert(params, [0.2405, 0.7495]), [15, 48])
        params = keyed(2, 6e-3, 0.0)
        np.testing.assert_array_equal(cv.convert(params, [0.2565, 0.2555]), [16, 15])

    def test_only_the_bit_just_above(self):
        # slice 3: off3 when D2 = 0, off3_high when D2 = 1, whatever D1 is
        for off, high in ((-10e-3, 5e-3), (5e-3, -10e-3)):
            with self.subTest(off=off, high=high):
                params = keyed(3, off, high)
                for d1, d2, ideal in ((1, 0, 0.625), (0, 1, 0.375), (0, 0, 0.125), (1, 1, 0.875)):
                    expected = ideal + (high if d2 else off)
                    found = cv.threshold_v(params, 3, [np.array(bool(d1)), np.array(bool(d2))])
                    self.assertAlmostEqual(float(found), expected, places=9)

    def test_key_follows_slice_not_group(self):
        # slice 3 with its groups 1 and 2 on D2 and D1: the key is still D2
        wiring = cv.canonical_wiring()
        wiring[3] = ("D2", "D1", "VDD", "VSS", "VSS", "VSS")
        params = dataclasses.replace(keyed(3, -10e-3, 5e-3), wiring=wiring)
        self.assertAlmostEqual(float(cv.threshold_v(params, 3, [np.array(True), np.array(False)])),
                               0.375 - 10e-3, places=9)
        self.assertAlmostEqual(float(cv.threshold_v(params, 3, [np.array(False), np.array(True)])),
                               0.625 + 5e-3, places=9)

    def test_msb_has_one_offset(self):
        params = cv.Parameters.ideal(1.0)
        with self.assertRaises(cv.ModelError):
            dataclasses.replace(params, offsets_v=(1e-3,) + (0.0,) * 5, offsets_high_v=(2e-3,) + (0.0,) * 5)

    def test_high_offset_read_from_values(self):
        params = cv.Parameters.from_values(ideal_values(off2_high_v=-2e-3))
        self.assertEqual(params.offsets_high_v[1], -2e-3)
        self.assertEqual(params.values()["off2_high_v"], -2e-3)
        values = ideal_values()
        del values["off3_high_v"]
        with self.assertRaises(cv.ModelError):
            cv.Parameters.from_values(values)


class StrobeReadToggles(unittest.TestCase):
    """Parameters built from toggle points read at the strobe give back those toggle points."""

    # toggles (V) of both signs, unequal by slice and condition; the MSB has one
    OFF = [4.1e-3, -10.0e-3, -8.6e-3, 5.2e-3, -3.2e-3, 1.5e-3]
    HIGH = [4.1e-3, 2.7e-3, -1.1e-3, -6.3e-3, 0.9e-3, -0.4e-3]

    @staticmethod
    def bits(params, vin):
        code = int(cv.convert(params, [vin])[0])
        return [code >> (cv.BITS - k) & 1 for k in cv.SLICES]

    def turning_point(self, params, k, near):
        """Input at which slice k's decision turns from 0 to 1, bisected within LSB/4 of near."""
        low, high = near - LSB / 4, near + LSB / 4
        self.assertEqual((self.bits(params, low)[k - 1], self.bits(params, high)[k - 1]), (0, 1))
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.bits(params, middle)[k - 1]:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high), self.bits(params, low)[:k - 1]

    def check(self, off, high):
        params = cv.Parameters.from_values(ideal_values(**mp.offset_values(off, high)))
        for k in cv.SLICES:
            toggles = [off[k - 1], high[k - 1]]
            for (higher, tap), toggle in zip(mp.toggle_conditions(k, 1.0), toggles):
                with self.subTest(k=k, higher=higher):
                    found, bits = self.turning_point(params, k, tap + toggle)
                    self.assertEqual(bits, higher)
                    self.assertAlmostEqual(found, tap + toggle, delta=1e-9)

    def test_reproduces_toggles(self):
        self.check(self.OFF, self.HIGH)

    def test_reproduces_toggles_swapped(self):
        self.check([-x for x in self.HIGH], [-x for x in self.OFF])

    def test_conditions_and_taps(self):
        self.assertEqual(mp.toggle_conditions(1, 1.0), [([], 0.5)])
        self.assertEqual(mp.toggle_conditions(2, 1.0), [([0], 0.25), ([1], 0.75)])
        self.assertEqual(mp.toggle_conditions(3, 1.0), [([1, 0], 0.625), ([1, 1], 0.875)])
        (bits, tap), (_, tap_high) = mp.toggle_conditions(6, 1.2)
        self.assertEqual(bits, [1, 1, 1, 1, 0])
        self.assertAlmostEqual(tap, 1.2 * 61 / 64, places=12)
        self.assertAlmostEqual(tap_high, 1.2 * 63 / 64, places=12)
        for k in (0, 7):
            with self.assertRaises(mp.ParameterError):
                mp.toggle_conditions(k, 1.0)

    def test_bad_toggles_fail(self):
        with self.assertRaises(mp.ParameterError):
            mp.offset_values(self.OFF[:5], self.HIGH)
        with self.assertRaises(mp.ParameterError):
            mp.offset_values(self.OFF, [5e-3] + self.HIGH[1:])
        values = ideal_values(**mp.offset_values(self.OFF, self.HIGH))
        del values["off4_v"]
        with self.assertRaises(cv.ModelError):
            cv.Parameters.from_values(values)
        for bad in (math.nan, "0.001", None):
            with self.subTest(bad=bad), self.assertRaises(cv.ModelError):
                cv.Parameters.from_values(ideal_values(**dict(mp.offset_values(self.OFF, self.HIGH), off5_high_v=bad)))


class NominalRatiosCountedOnce(unittest.TestCase):
    """Toggles read on a nominal network with ratio errors, that network's ratios in the model:
    the model's thresholds at the toggles' conditions are the toggle points as measured."""

    OFF, HIGH = StrobeReadToggles.OFF, StrobeReadToggles.HIGH
    bits = staticmethod(StrobeReadToggles.bits)
    turning_point = StrobeReadToggles.turning_point

    # each group's error (V at VREF = 1), of both signs, as large as the drawn network's r1
    ERRORS = [-1.83e-3, 0.6e-3, -0.4e-3, 0.45e-3, 0.55e-3, -0.25e-3]

    def nominal(self):
        return [2.0 ** -j + e for j, e in enumerate(self.ERRORS, 1)]

    def params(self, off, high, r_used, searched=True):
        offsets = mp.counted_once(list(zip(off, high)), 1.0, self.nominal(), r_used, searched)
        values = ideal_values(**mp.offset_values(*offsets[:2]))
        values.update({f"r{k}": r for k, r in zip(cv.SLICES, r_used)})
        return cv.Parameters.from_values(values)

    def thresholds(self, params, k):
        return [float(cv.threshold_v(params, k, [np.array(bool(bit)) for bit in bits]))
                for bits, _ in mp.toggle_conditions(k, 1.0)]

    def test_thresholds_are_the_toggles(self):
        params = self.params(self.OFF, self.HIGH, self.nominal())
        for k in cv.SLICES:
            toggles = [self.OFF[k - 1], self.HIGH[k - 1]]
            for found, (_, tap), toggle in zip(self.thresholds(params, k), mp.toggle_conditions(k, 1.0), toggles):
                with self.subTest(k=k, tap=tap):
                    self.assertAlmostEqual(found, tap + toggle, delta=1e-12)

    def test_turning_points_are_the_toggles(self):
        # the bisected turning points of the whole model too, for both sets of toggles
        for off, high in ((self.OFF, self.HIGH), ([-x for x in self.HIGH], [-x for x in self.OFF])):
            self.check(off, high)

    def check(self, off, high):
        params = self.params(off, high, self.nominal())
        for k in cv.SLICES:
            for (higher, tap), toggle in zip(mp.toggle_conditions(k, 1.0), [off[k - 1], high[k - 1]]):
                with self.subTest(k=k, higher=higher):
                    found, bits = self.turning_point(params, k, tap + toggle)
                    self.assertEqual(bits, higher)
                    self.assertAlmostEqual(found, tap + toggle, delta=1e-9)

    def test_seed_network_counted_once(self):
        # a seed's network: r1 0.8 mV further low, r3 0.3 mV further high than the nominal one
        shift = [-0.8e-3, 0.0, 0.3e-3, 0.0, 0.0, 0.0]
        r_used = [r + d for r, d in zip(self.nominal(), shift)]
        for searched in (True, False):
            params = self.params(self.OFF, self.HIGH, r_used, searched)
            for k in cv.SLICES:
                toggles = [self.OFF[k - 1], self.HIGH[k - 1]]
                for found, (bits, tap), toggle in zip(self.thresholds(params, k), mp.toggle_conditions(k, 1.0),
                                                      toggles):
                    # the groups above at 1 move by the seed's change; the own group only when
                    # the trim codes are given, a searched trim takes it out
                    moved = sum(d for bit, d in zip(bits, shift) if bit) + (0.0 if searched else shift[k - 1])
                    with self.subTest(searched=searched, k=k, tap=tap):
                        self.assertAlmostEqual(found, tap + toggle + moved, delta=1e-12)
        # the MSB with a searched trim: its toggle as measured, none of either network's r1 error
        params = self.params(self.OFF, self.HIGH, r_used)
        self.assertAlmostEqual(self.thresholds(params, 1)[0], 0.5 + self.OFF[0], delta=1e-12)


if __name__ == "__main__":
    unittest.main()
