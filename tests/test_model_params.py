import math
import os
import tempfile
import unittest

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


if __name__ == "__main__":
    unittest.main()
