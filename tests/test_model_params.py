import math
import os
import tempfile
import time
import unittest
from unittest import mock

from itaso import model_params as mp

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models.spice
.option seed=1 reltol=1e-4
.temp 27
"""


class SeededHeader(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "header.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_mismatch_on_and_seed_set(self):
        with tempfile.TemporaryDirectory() as folder:
            path = mp.seeded_header(folder, self.write(folder, HEADER), 17)
            with open(path) as handle:
                text = handle.read()
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".param MC_PR_SWITCH=0\n", text)
        self.assertIn(".option seed=17 reltol=1e-4\n", text)
        self.assertNotIn("seed=1 ", text)

    def test_missing_lines_fail(self):
        for text in (HEADER.replace(".option seed=1 reltol=1e-4\n", ".option reltol=1e-4\n"),
                     HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                     HEADER + ".param MC_MM_SWITCH=0\n"):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(mp.ParameterError):
                    mp.seeded_header(folder, self.write(folder, text), 2)


class Available(unittest.TestCase):
    EDGES = {"rel1": 40.0, "stb1": 76.0, "stb2": 110.0, "stb3": 150.0, "stb4": 185.0, "stb5": 221.0, "stb6": 258.0}

    def test_each_slice_from_its_release(self):
        self.assertEqual(mp.available_ns(self.EDGES), [36.0, 34.0, 40.0, 35.0, 36.0, 37.0])

    def test_strobe_before_release_fails(self):
        edges = dict(self.EDGES, stb3=105.0)
        with self.assertRaises(mp.ParameterError):
            mp.available_ns(edges)


class Capacitance(unittest.TestCase):
    def test_ktc_of_one_picofarad(self):
        noise = math.sqrt(1.380649e-23 * 300.15 / 1e-12)
        self.assertAlmostEqual(mp.ktc_capacitance_pf(noise, 27.0), 1.0, places=6)
        self.assertAlmostEqual(mp.ktc_capacitance_pf(noise / 2, 27.0), 4.0, places=6)

    def test_no_noise_fails(self):
        with self.assertRaises(mp.ParameterError):
            mp.ktc_capacitance_pf(0.0, 27.0)

    def test_non_finite_parameter_fails(self):
        with self.assertRaises(mp.ParameterError):
            mp.check_finite({"r1": float("nan")})
        self.assertEqual(mp.check_finite({"r1": 0.5}), {"r1": 0.5})


def square_after(x, seconds):
    time.sleep(seconds)
    return x * x


class WorstSeed(unittest.TestCase):
    def test_worst_either_order(self):
        runs = {3: ("r3", 1.6), 7: ("r7", 2.59), 9: ("r9", 2.1)}
        for seeds in ([3, 7, 9], [9, 7, 3]):
            with self.subTest(seeds=seeds):
                self.assertEqual(mp.worst_seed(seeds, [runs[s] for s in seeds]), ("r7", 7, 2.59))

    def test_tie_takes_first(self):
        self.assertEqual(mp.worst_seed([4, 2], [("a", 2.0), ("b", 2.0)]), ("a", 4, 2.0))

    def test_bad_runs_fail(self):
        for seeds, runs in (([], []), ([1, 2], [("a", 1.0)]), ([1], [("a", math.nan)])):
            with self.assertRaises(mp.ParameterError):
                mp.worst_seed(seeds, runs)


class Jobs(unittest.TestCase):
    def test_results_in_job_order(self):
        # the first job ends last
        jobs = [(square_after, (2, 0.5)), (square_after, (3, 0.0)), (square_after, (-4, 0.1))]
        for workers in (1, 3):
            with self.subTest(workers=workers):
                self.assertEqual(mp.run_jobs(jobs, workers), [4, 9, 16])
        self.assertEqual(mp.run_jobs([], 2), [])

    def test_side_by_side(self):
        start = time.time()
        mp.run_jobs([(square_after, (1, 0.6))] * 3, 3)
        self.assertLess(time.time() - start, 1.5)

    def test_failure_raises(self):
        jobs = [(square_after, (2, 0.3)), (mp.check_finite, ({"r1": math.nan},)), (square_after, (3, 0.0))]
        with self.assertRaises(mp.ParameterError):
            mp.run_jobs(jobs, 2)
        with self.assertRaises(ValueError):
            mp.run_jobs([(math.sqrt, (4.0,)), (math.sqrt, (-1.0,))], 2)

    def test_dead_worker_fails(self):
        with self.assertRaises(mp.ParameterError):
            mp.run_jobs([(square_after, (2, 0.0)), (os._exit, (3,))], 2)

    def test_worker_count(self):
        self.assertTrue(1 <= mp.worker_count() <= mp.MAX_WORKERS)
        self.assertLessEqual(mp.MAX_WORKERS, 4)


EDGES = {"rel1": 40.0, "stb1": 76.0, "stb2": 110.0, "stb3": 150.0, "stb4": 185.0, "stb5": 221.0, "stb6": 258.0}


def fake_slice(folder, k, header, netlist, vdd, vref, temp, trim=None):
    assert os.path.isabs(header) and os.path.basename(folder) == "slice%d" % k
    return -k * 1e-3, (k * 1e-3 if k > 1 else -1e-3), 10 + k if trim is None else trim, EDGES


def fake_ratios(folder, header, netlist, vdd, vref, seed=None):
    assert os.path.basename(folder) == ("ratio" if seed is None else "ratio_seed%d" % seed)
    error = {None: 1.2, 1: 1.6, 2: 2.6, 3: 2.1}[seed]
    return [0.5 + error * 1e-3, 0.25, 0.125, 0.0625, 0.03125, 0.015625], error


def fake_nan_ratios(folder, header, netlist, vdd, vref, seed=None):
    r, error = fake_ratios(folder, header, netlist, vdd, vref, seed)
    if seed is None:
        r[2] = math.nan
    return r, error


def fake_delay(folder, header, netlist):
    return 31.5


def fake_comparator(folder, header, vdd, vref):
    return 40e-6, 2e4


def fake_sampler(folder, header, netlist, vdd, vref):
    return 80e-6


class Assembly(unittest.TestCase):
    """parameters() puts each block run's result under its own name."""

    def run_parameters(self, ratios=fake_ratios, **options):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(mp, "slice_offset", fake_slice), \
                mock.patch.object(mp, "group_ratios", ratios), \
                mock.patch.object(mp, "slice_delay_ns", fake_delay), \
                mock.patch.object(mp, "comparator_noise_v", fake_comparator), \
                mock.patch.object(mp, "sampler_ktc_v", fake_sampler):
            return mp.parameters(folder, "header.spice", "cells.spice", 1.8, 1.0, 27.0, **options)

    def test_names(self):
        values, side = self.run_parameters(seeds=[3, 2, 1])
        # toggles less the nominal network's error (r1 1.2 mV high, the others exact) at each
        # condition; the MSB, trim searched on the seed's network, less the seed's whole 2.6 mV
        self.assertAlmostEqual(values["off1_v"], -1e-3 - 2.6e-3, places=12)
        self.assertNotIn("off1_high_v", values)
        self.assertAlmostEqual(values["off2_v"], -2e-3, places=12)
        self.assertAlmostEqual(values["off2_high_v"], 2e-3 - 1.2e-3, places=12)
        self.assertAlmostEqual(values["off3_v"], -3e-3 - 1.2e-3, places=12)
        self.assertAlmostEqual(values["off3_high_v"], 3e-3 - 1.2e-3, places=12)
        self.assertEqual((side["toggle3_mv"], side["toggle3_high_mv"]), (-3.0, 3.0))
        self.assertAlmostEqual(side["ratio_corr1_mv"], 2.6, places=9)
        self.assertAlmostEqual(side["ratio_corr3_mv"], 1.2, places=9)
        self.assertEqual(values["r1"], 0.5026)
        self.assertEqual((side["ratio_seed"], side["ratio_threshold_err_mv"]), (2, 2.6))
        self.assertEqual(side["ratio_nominal_threshold_err_mv"], 1.2)
        self.assertEqual([side["trim%d" % k] for k in range(1, 7)], [11, 12, 13, 14, 15, 16])
        self.assertEqual([values["avail%d_ns" % k] for k in range(1, 7)], [36.0, 34.0, 40.0, 35.0, 36.0, 37.0])
        self.assertEqual((values["delay_ref_ns"], values["noise_v"], values["ktc_v"]), (31.5, 40e-6, 80e-6))
        self.assertEqual(side["comparator_gain"], 2e4)

    def test_given_trims_no_noise_no_seeds(self):
        values, side = self.run_parameters(trims=[7, 6, 5, 6, 6, 6], noise=False)
        self.assertEqual([side["trim%d" % k] for k in range(1, 7)], [7, 6, 5, 6, 6, 6])
        self.assertEqual((values["noise_v"], values["ktc_v"]), (0.0, 0.0))
        self.assertEqual(values["r1"], 0.5012)
        self.assertNotIn("ratio_seed", side)
        # the nominal network's error taken out once: 1.2 mV wherever D1 is 1
        self.assertAlmostEqual(values["off1_v"], -1e-3 - 1.2e-3, places=12)
        self.assertAlmostEqual(values["off2_v"], -2e-3, places=12)
        self.assertAlmostEqual(values["off4_high_v"], 4e-3 - 1.2e-3, places=12)
        with self.assertRaises(mp.ParameterError):
            self.run_parameters(trims=[7, 6, 5])

    def test_given_trims_keep_own_group_error(self):
        # codes as found on the nominal network: the MSB keeps the seed's r1 error less the nominal
        values, _ = self.run_parameters(seeds=[2], trims=[7, 6, 5, 6, 6, 6])
        self.assertAlmostEqual(values["off1_v"], -1e-3 - 1.2e-3, places=12)

    def test_non_finite_nominal_ratio_fails(self):
        for seeds in (None, [1, 2]):
            with self.subTest(seeds=seeds), self.assertRaises(mp.ParameterError):
                self.run_parameters(ratios=fake_nan_ratios, seeds=seeds)


def ratios_with(errors):
    """Group ratios 2^-j plus the given errors (V at VREF = 1)."""
    return [2.0 ** -j + error for j, error in enumerate(errors, 1)]


class RatioCountedOnce(unittest.TestCase):
    """Toggles read on the nominal network lose its threshold error at their own conditions."""

    # one error a group, each a distinct power of two, so any sum of them names its groups
    ERRORS = [2.0 ** (j - 1) * 1e-4 for j in range(1, 7)]

    def test_known_error_known_correction(self):
        # r1 2 mV low, r2 0.3 mV high, r3 0.5 mV high, r4 0.2 mV low, at VREF = 0.9 V
        vref = 0.9
        r_nom = ratios_with([-2e-3, 0.3e-3, 0.5e-3, -0.2e-3, 0.0, 0.0])
        expected = {
            1: [-2e-3],
            2: [0.3e-3, -1.7e-3],
            # D3 = 0 leaves group 3 out: -2 + 0.3 - 0.2 mV; every higher bit 1: -2 + 0.3 + 0.5 - 0.2 mV
            4: [-1.9e-3, -1.4e-3],
        }
        for k, corrections in expected.items():
            with self.subTest(k=k):
                found = mp.ratio_corrections(k, vref, r_nom, r_nom, searched=True)
                self.assertEqual(len(found), len(corrections))
                for value, correction in zip(found, corrections):
                    self.assertAlmostEqual(value, vref * correction, delta=1e-12)

    def test_each_condition_its_own_levels(self):
        r_nom = ratios_with(self.ERRORS)
        for vref in (1.0, 1.2):
            for k in range(2, 7):
                with self.subTest(vref=vref, k=k):
                    low, high = mp.ratio_corrections(k, vref, r_nom, r_nom, searched=False)
                    # D_(k-1) = 0 and the other higher bits 1: groups 1..k-2 and k
                    self.assertAlmostEqual(low, vref * (sum(self.ERRORS[:k - 2]) + self.ERRORS[k - 1]), delta=1e-12)
                    # every higher bit 1: groups 1..k
                    self.assertAlmostEqual(high, vref * sum(self.ERRORS[:k]), delta=1e-12)
        self.assertEqual(mp.group_levels(4, [1, 1, 0]), [1, 1, 0, 1, 0, 0])
        self.assertEqual(mp.group_levels(1, []), [1, 0, 0, 0, 0, 0])

    def test_trim_takes_own_group_of_network_in_use(self):
        # a seed's network with every group 0.7 mV off the nominal one's
        r_nom = ratios_with(self.ERRORS)
        r_used = [r + 0.7e-3 for r in r_nom]
        for k in range(1, 7):
            with self.subTest(k=k):
                searched = mp.ratio_corrections(k, 1.0, r_nom, r_used, searched=True)
                given = mp.ratio_corrections(k, 1.0, r_nom, r_used, searched=False)
                for a, b in zip(searched, given):
                    self.assertAlmostEqual(a - b, 0.7e-3, delta=1e-12)
        # the MSB's whole correction is the network in use's r1 error
        self.assertAlmostEqual(mp.ratio_corrections(1, 1.0, r_nom, r_used, True)[0], 0.7e-3 + 1e-4, delta=1e-12)

    def test_no_ratio_error_no_correction(self):
        ideal = ratios_with([0.0] * 6)
        toggles = [(-1e-3 * k, 2e-3 * k if k > 1 else -1e-3) for k in range(1, 7)]
        off, off_high, corrections = mp.counted_once(toggles, 1.0, ideal, ideal, True)
        self.assertEqual((off, off_high), ([low for low, _ in toggles], [high for _, high in toggles]))
        self.assertTrue(all(c == (0.0, 0.0) for c in corrections))

    def test_bad_nominal_ratios_fail(self):
        good = ratios_with(self.ERRORS)
        toggles = [(0.0, 0.0)] * 6
        for bad in (None, good[:5], good[:2] + [math.nan] + good[3:], good[:5] + [math.inf],
                    good[:3] + [None] + good[4:], good[:1] + ["0.25"] + good[2:], [0.0] + good[1:]):
            with self.subTest(bad=bad):
                with self.assertRaises(mp.ParameterError):
                    mp.ratio_corrections(3, 1.0, bad, good, True)
                with self.assertRaises(mp.ParameterError):
                    mp.counted_once(toggles, 1.0, bad, good, False)
        with self.assertRaises(mp.ParameterError):
            mp.counted_once(toggles[:5], 1.0, good, good, True)


if __name__ == "__main__":
    unittest.main()
