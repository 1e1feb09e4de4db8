import os
import tempfile
import unittest

import numpy as np

from itaso import adc_figures
from itaso.measure import MeasureError

VDD = 1.8
PERIOD = 5e-6


class SyntheticRun:
    """A made-up converter run with known figures, on a 1 ns grid."""

    def __init__(self, codes, latencies, read_codes=None, cal_clocks=3, track_ua=12.0, idle_ua=2.0,
                 after_codes=None, after_delay=5e-9):
        self.levels = [(code, (code + 0.5) / 64) for code in codes]
        periods = cal_clocks + 3 + len(codes)
        self.time = np.arange(0, periods * PERIOD + 1e-9, 1e-9)
        t = self.time
        phase = t % PERIOD
        wave = {name: np.zeros_like(t) for name in adc_figures.vectors()}
        wave["v(clk)"] = np.where(phase < PERIOD / 2, VDD, 0.0)
        reset = 0.75 * PERIOD
        wave["v(rst_n)"] = np.where(t > reset, VDD, 0.0)
        cal_done = (1 + cal_clocks - 1) * PERIOD + 1e-9
        wave["v(caldone)"] = np.where(t > cal_done, VDD, 0.0)
        first = cal_clocks + 1
        self.sample_times = [(first + i) * PERIOD + PERIOD / 2 for i in range(len(codes))]
        code_now = np.zeros_like(t, dtype=int)
        for index in range(periods):
            fall = index * PERIOD + PERIOD / 2
            level = index - first
            latency = latencies[level] if 0 <= level < len(codes) else 200e-9
            done_window = (t >= fall + latency) & (t < (index + 1) * PERIOD)
            wave["v(done)"][done_window] = VDD
            for k in range(1, 7):
                wave["v(xdut.stb%d)" % k][(t >= fall + 30e-9 * k) & (t < (index + 1) * PERIOD)] = VDD
                # each decision rises 10 ns before its strobe
                wave["v(xdut.xs%d.dr)" % k][(t >= fall + 30e-9 * k - 10e-9) & (t < fall + latency + 1e-9)] = VDD
            # output strobe after the last tap; EN-off clears the decisions just after DONE
            wave["v(xdut.stb)"][(t >= fall + 200e-9) & (t < (index + 1) * PERIOD)] = VDD
            if 0 <= level < len(codes):
                code_now[t >= fall + latency] = codes[level]
                if read_codes is not None:
                    code_now[t >= (index + 1) * PERIOD - 10e-9] = read_codes[level]
                # a word lost as the strobe falls, after_delay past the CLK rising edge
                if after_codes is not None:
                    code_now[t >= (index + 1) * PERIOD + after_delay] = after_codes[level]
        for bit in range(6):
            wave["v(dout%d)" % bit] = np.where((code_now >> bit) & 1, VDD, 0.0)
        for k in range(1, 7):
            for b in range(4):
                wave["v(t%d_%d)" % (k, b)][:] = VDD * ((k + 6) >> b & 1)
        wave["i(vdd)"] = -np.where(phase < PERIOD / 2, track_ua, idle_ua) * 1e-6
        wave["i(vrefs)"] = -np.full_like(t, 0.5e-6)
        self.wave = wave

    def figures(self):
        return adc_figures.figures(self.time, self.wave, VDD, 1.0, self.levels, self.sample_times)


class FiguresTest(unittest.TestCase):
    def test_known_run(self):
        run = SyntheticRun([31, 32, 0], [230e-9, 260e-9, 240e-9])
        found = run.figures()
        self.assertEqual(found["code_err_lsb"], 0)
        self.assertEqual(found["cal_clocks"], 3)
        self.assertAlmostEqual(found["latency_ns"], 260, delta=1.5)
        self.assertAlmostEqual(found["strobe_margin_ns"], 10, delta=1.5)
        self.assertAlmostEqual(found["ripple_ns"], 170, delta=1.5)
        # 12 uA half the time and 2 uA the other half: 7 uA, 12.6 uW at 1.8 V
        self.assertAlmostEqual(found["power_uw"], 12.6, delta=0.05)
        self.assertAlmostEqual(found["track_ua"], 12.0, delta=0.05)
        self.assertAlmostEqual(found["vref_uw"], 0.5, delta=0.01)
        self.assertEqual([found["trim%d" % k] for k in range(1, 7)], [7, 8, 9, 10, 11, 12])
        self.assertEqual(found["dout_hold_errors"], 0)

    def test_code_error_either_side(self):
        for wrong in (30, 33):
            run = SyntheticRun([31, wrong, 0], [230e-9] * 3)
            run.levels[1] = (32, 32.5 / 64)
            self.assertEqual(run.figures()["code_err_lsb"], 1 if wrong == 33 else 2)

    def test_code_changed_before_read_is_counted(self):
        run = SyntheticRun([31, 32, 0], [230e-9] * 3, read_codes=[31, 0, 0])
        found = run.figures()
        self.assertEqual(found["dout_hold_errors"], 1)
        self.assertEqual(found["code_err_lsb"], 32)

    def test_code_lost_after_the_edge_is_counted(self):
        # 5 ns past the CLK rising edge, where CNV and STB fall: the read before the edge is
        # right, the read after it is not
        run = SyntheticRun([31, 51, 12], [230e-9] * 3, after_codes=[31, 50, 0])
        found = run.figures()
        self.assertEqual(found["dout_hold_errors"], 2)
        self.assertEqual(found["code_err_lsb"], 0)

    def test_read_after_must_follow_the_clearing(self):
        # a read at + 2 ns comes before a loss at + 5 ns and misses it; one at + 20 ns sees it
        run = SyntheticRun([31, 51, 12], [230e-9] * 3, after_codes=[31, 50, 12])
        self.assertEqual(adc_figures.figures(run.time, run.wave, VDD, 1.0, run.levels, run.sample_times,
                                             read_after=2e-9)["dout_hold_errors"], 0)
        self.assertEqual(run.figures()["dout_hold_errors"], 1)

    def test_read_after_the_next_strobe_fails(self):
        # an output strobe 10 ns after the CLK rising edge: a read at + 20 ns could see a new word
        run = SyntheticRun([31, 32, 0], [230e-9] * 3)
        edge = (run.sample_times[1] // PERIOD + 1) * PERIOD
        window = (run.time >= edge + 10e-9) & (run.time < edge + 30e-9)
        run.wave["v(xdut.stb)"][window] = VDD
        with self.assertRaisesRegex(MeasureError, "comes before the read"):
            run.figures()

    def test_unfinished_calibration_fails(self):
        run = SyntheticRun([31, 32, 0], [230e-9] * 3)
        run.wave["v(caldone)"][:] = 0.0
        with self.assertRaises(MeasureError):
            run.figures()

    def test_missing_done_fails(self):
        run = SyntheticRun([31, 32, 0], [230e-9] * 3)
        run.wave["v(done)"][run.time > run.sample_times[1] - 1e-6] = 0.0
        with self.assertRaises(MeasureError):
            run.figures()


class LevelsFileTest(unittest.TestCase):
    def test_project_levels(self):
        path = os.path.join(os.path.dirname(__file__), "cases", "levels.txt")
        levels = adc_figures.read_levels(path)
        codes = [code for code, _ in levels]
        self.assertEqual(sorted(codes), [0, 1, 7, 8, 15, 16, 23, 31, 32, 33, 40, 47, 48, 55, 62, 63])
        self.assertEqual(codes[:3], [0, 63, 1])
        self.assertAlmostEqual(dict(levels)[32], 0.5078125)

    def test_garbled_levels_fail(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write("31 0.49\n32 half\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(MeasureError):
            adc_figures.read_levels(handle.name)


if __name__ == "__main__":
    unittest.main()


class ModelAgreement(unittest.TestCase):
    LEVELS = [(0, 0.0078125), (15, 0.2421875), (63, 0.9921875)]

    def test_worst_difference(self):
        found = {"code_00": 0, "code_15": 16, "code_63": 63}
        worst, codes = adc_figures.model_agreement(self.LEVELS, found, [0, 15, 61])
        self.assertEqual(worst, 2)
        self.assertEqual(codes, {"model_code_00": 0, "model_code_15": 15, "model_code_63": 61})

    def test_worst_in_both_orders(self):
        found = {"code_00": 3, "code_15": 15, "code_63": 62}
        self.assertEqual(adc_figures.model_agreement(self.LEVELS, found, [0, 15, 63])[0], 3)
        found = {"code_00": 1, "code_15": 15, "code_63": 60}
        self.assertEqual(adc_figures.model_agreement(self.LEVELS, found, [0, 15, 63])[0], 3)

    def test_missing_transistor_code(self):
        with self.assertRaises(MeasureError):
            adc_figures.model_agreement(self.LEVELS, {"code_00": 0, "code_63": 63}, [0, 15, 63])

    def test_wrong_count_or_code(self):
        found = {"code_00": 0, "code_15": 15, "code_63": 63}
        with self.assertRaises(MeasureError):
            adc_figures.model_agreement(self.LEVELS, found, [0, 15])
        with self.assertRaises(MeasureError):
            adc_figures.model_agreement(self.LEVELS, found, [0, 15, 64])
