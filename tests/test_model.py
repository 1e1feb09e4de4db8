import dataclasses
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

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


def late_params(available_ns=40.0):
    return dataclasses.replace(cv.Parameters.ideal(1.0), delay_ref_ns=30.0,
                               available_ns=(available_ns,) * cv.BITS)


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


class Late(unittest.TestCase):
    def test_late_decision_reads_zero(self):
        # 30 ns at 7.8 mV, 40 ns available: late below 7.8 mV (30/40)^3 = 3.3 mV
        np.testing.assert_array_equal(cv.convert(late_params(), [0.501, 0.499, 0.51]), [31, 31, 32])

    def test_late_boundary_moves_up(self):
        # every boundary moves up by 3.3 mV, so code 0 widens by 0.42 LSB and the rest keep their width
        result = cv.linearity(late_params())
        self.assertAlmostEqual(result.inl[32] - result.inl[1], 0.0, delta=0.02)
        shift_lsb = 7.8125e-3 * (30 / 40) ** 3 / (1.0 / 64)
        vin, _ = cv.ramp(1.0, 256)
        codes = cv.convert(late_params(), vin)
        first = vin[np.argmax(codes >= 1)]
        self.assertAlmostEqual(first * 64, 1 + shift_lsb, delta=0.02)

    def test_delay_law(self):
        params = late_params()
        self.assertAlmostEqual(cv.delay_ns(params, params.overdrive_ref_v), 30.0)
        self.assertAlmostEqual(cv.delay_ns(params, params.overdrive_ref_v / 8), 60.0)
        self.assertEqual(cv.delay_ns(params, 0.0), math.inf)

    def test_late_drops_sndr(self):
        # a common lateness moves every boundary alike, an offset the SNDR does not see
        ideal = cv.sine_test(cv.Parameters.ideal(1.0)).sndr_db
        self.assertAlmostEqual(cv.sine_test(late_params(40.0)).sndr_db, ideal, delta=0.1)
        # the MSB alone late below 7.8 mV (30/20)^3 = 26 mV moves its boundary 1.7 LSB
        only_msb = dataclasses.replace(late_params(1e6), available_ns=(20.0,) + (1e6,) * 5)
        self.assertLess(cv.sine_test(only_msb).sndr_db, ideal - 1.0)

    def test_late_msb_dnl(self):
        # the MSB alone late below 7.8 mV (30/35)^3 = 4.92 mV: code 31 wider by 0.315 LSB
        only_msb = dataclasses.replace(late_params(1e6), available_ns=(35.0,) + (1e6,) * 5)
        result = cv.linearity(only_msb)
        self.assertAlmostEqual(result.dnl[31], 0.315, delta=0.02)
        self.assertAlmostEqual(result.dnl[32], -0.315, delta=0.02)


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
            "overdrive negative": ideal_values(overdrive_ref_v=-1e-3),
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


if __name__ == "__main__":
    unittest.main()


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


class SteppedOffset(unittest.TestCase):
    def params(self, off_v, off_high_v):
        offsets = [0.0] * 6
        offsets[1] = off_v
        highs = [0.0] * 6
        highs[1] = off_high_v
        return dataclasses.replace(cv.Parameters.ideal(1.0), offsets_v=tuple(offsets), offsets_high_v=tuple(highs))

    def test_offset_follows_the_stepped_groups(self):
        # slice 2: -10 mV when group 1 steps (D1 = 0), none when it stays (D1 = 1)
        params = self.params(-10e-3, 0.0)
        self.assertAlmostEqual(cv.threshold_v(params, 2, [np.array(0.0)]), 0.24, places=9)
        self.assertAlmostEqual(cv.threshold_v(params, 2, [np.array(1.0)]), 0.75, places=9)
        np.testing.assert_array_equal(cv.convert(params, [0.2405, 0.7495]), [16, 47])

    def test_swapped_ends(self):
        params = self.params(0.0, -10e-3)
        np.testing.assert_array_equal(cv.convert(params, [0.2405, 0.7495]), [15, 48])

    def test_share_of_stepped_groups(self):
        # slice 4 with D1 = 1, D2 = D3 = 0: 3/8 of the 7/8 on decisions steps
        offsets = [0.0] * 6
        offsets[3] = -7e-3
        params = dataclasses.replace(cv.Parameters.ideal(1.0), offsets_v=tuple(offsets),
                                     offsets_high_v=(0.0,) * 6)
        decisions = [np.array(1.0), np.array(0.0), np.array(0.0)]
        self.assertAlmostEqual(cv.threshold_v(params, 4, decisions), 0.5625 - 3e-3, places=9)

    def test_high_offset_read_from_values(self):
        params = cv.Parameters.from_values(ideal_values(off2_high_v=-2e-3))
        self.assertEqual(params.offsets_high_v[1], -2e-3)
        values = ideal_values()
        del values["off3_high_v"]
        with self.assertRaises(cv.ModelError):
            cv.Parameters.from_values(values)
