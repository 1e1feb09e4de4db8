import os
import tempfile
import unittest

import numpy as np

from itaso import adc_figures, measure
from itaso.measure import MeasureError

VDD = 1.8
PERIOD = 5e-6


class SyntheticRun:
    """A made-up converter run with known figures, on a 1 ns grid."""

    def __init__(self, codes, latencies, read_codes=None, cal_clocks=3, track_ua=12.0, idle_ua=2.0,
                 after_codes=None, after_delay=5e-9, cal_latency=200e-9):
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
            latency = latencies[level] if 0 <= level < len(codes) else cal_latency
            done_window = (t >= fall + latency) & (t < (index + 1) * PERIOD)
            wave["v(done)"][done_window] = VDD
            # EN from the CLK rising edge to just after DONE, CNV from 17 ns after the sampling
            # edge to the next CLK rising edge
            wave["v(xdut.en)"][(t >= index * PERIOD) & (t < fall + latency + 1e-9)] = VDD
            held = (t >= fall + 17e-9) & (t < (index + 1) * PERIOD)
            wave["v(xdut.cnv)"][held] = VDD
            word = codes[level] if 0 <= level < len(codes) else 63
            for k in range(1, 7):
                wave["v(xdut.stb%d)" % k][(t >= fall + 30e-9 * k) & (t < (index + 1) * PERIOD)] = VDD
                if not word >> (6 - k) & 1:
                    continue
                # each 1 rises 10 ns before its strobe; EN-off clears it
                wave["v(xdut.xs%d.dr)" % k][(t >= fall + 30e-9 * k - 10e-9) & (t < fall + latency + 1e-9)] = VDD
                wave["v(xdut.dl%d)" % k][held & (t >= fall + 30e-9 * k)] = VDD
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
        for code in (31, 32, 0):
            self.assertAlmostEqual(found["power_%02d_uw" % code], 12.6, delta=0.05)
            self.assertEqual(found["code_%02d" % code], code)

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


class DecisionTest(unittest.TestCase):
    """Slice decisions of the synthetic run: strobe k at 30 k ns after the sampling edge, the
    output strobe at + 200 ns, EN-off just after DONE (+ 250.5 ns here), CNV down at the next CLK
    rising edge. A latency of 250.5 ns keeps EN's edge clear of the 1 ns grid's rounding."""

    def run_of(self):
        return SyntheticRun([31, 32, 0], [250.5e-9] * 3)

    def conversion(self, run, level):
        fall = run.sample_times[level]
        return fall, (run.time >= fall) & (run.time < fall + PERIOD / 2)

    def test_window_ends_ahead_of_en_off(self):
        run = self.run_of()
        results = adc_figures.level_figures(run.time, run.wave, VDD, 1.0, run.levels, run.sample_times)
        for r, nominal in zip(results, run.sample_times):
            # EN steps down between + 251 and + 252 ns: 90 % at + 251.1, less 1 ns
            self.assertAlmostEqual((r["end"] - nominal) * 1e9, 250.1, delta=0.001)

    def test_known_slices(self):
        run = self.run_of()
        found, table = adc_figures.figures_and_table(run.time, run.wave, VDD, 1.0, run.levels, run.sample_times)
        self.assertEqual(found["late_decisions"], 0)
        self.assertEqual(found["latch_word_errors"], 0)
        for k in range(1, 7):
            self.assertAlmostEqual(found["margin_s%d_ns" % k], 10, delta=0.01)
        self.assertEqual(len(table), 4)
        # 31 is 011111: slice 1 quiet and 0, the others 1 with DR high at the window's end
        self.assertTrue(table[1].startswith("note: code 31 read 31 | s1      -  0 0.00 | s2  +10.0  1 1.80"))
        self.assertTrue(table[2].startswith("note: code 32 read 32 | s1  +10.0  1 1.80 | s2      -  0 0.00"))
        for line in table:
            self.assertNotIn("=", line)

    def test_late_lsb_after_the_output_strobe(self):
        # code 31's LSB: DR low at its strobe (+ 180 ns), up at + 215.5 ns, after the output strobe
        # and before EN-off; the latch holds the 0 it took
        run = self.run_of()
        fall, inside = self.conversion(run, 0)
        dr, dl = run.wave["v(xdut.xs6.dr)"], run.wave["v(xdut.dl6)"]
        dr[inside & (run.time < fall + 215.5e-9)] = 0.0
        dl[inside] = 0.0
        found, table = adc_figures.figures_and_table(run.time, run.wave, VDD, 1.0, run.levels, run.sample_times)
        self.assertAlmostEqual(found["margin_s6_ns"], -35.5, delta=0.51)
        self.assertEqual(found["strobe_margin_ns"], found["margin_s6_ns"])
        self.assertEqual(found["margin_31_ns"], found["margin_s6_ns"])
        self.assertEqual(found["late_decisions"], 1)
        # the latch took 0, the word read is 31 (LSB 1): one level whose latches and word differ
        self.assertEqual(found["latch_word_errors"], 1)
        self.assertRegex(table[1], r"\| s6  -3[56]\.\d\* 0 1\.80$")
        # the other slices keep their margin
        self.assertAlmostEqual(found["margin_s5_ns"], 10, delta=0.01)

    def test_clearing_by_cnv_is_not_counted(self):
        # EN stays on to the next CLK rising edge, where CNV falls and clears DR
        run = self.run_of()
        fall, inside = self.conversion(run, 1)
        edge = fall + PERIOD / 2
        run.wave["v(xdut.en)"][inside] = VDD
        run.wave["v(xdut.xs1.dr)"][inside & (run.time >= fall + 20e-9)] = VDD
        found = run.figures()
        self.assertAlmostEqual(found["margin_s1_ns"], 10, delta=0.01)
        results = adc_figures.level_figures(run.time, run.wave, VDD, 1.0, run.levels, run.sample_times)
        # CLK and CNV step down within a ns of the edge: 90 % a tenth of the step in, less 1 ns
        self.assertAlmostEqual(results[1]["end"], edge - 0.9e-9 - 1e-9, delta=0.5e-9)
        self.assertLess(results[1]["end"], edge - 1e-9)
        self.assertEqual(results[1]["slices"][0]["bit"], 1)
        self.assertAlmostEqual(results[1]["slices"][0]["dr"], VDD)

    def test_missing_node_fails(self):
        for name in ("v(xdut.en)", "v(xdut.cnv)", "v(xdut.dl6)"):
            run = self.run_of()
            del run.wave[name]
            with self.assertRaisesRegex(MeasureError, "has no"):
                run.figures()

    def test_mid_rail_latch_fails(self):
        run = self.run_of()
        run.wave["v(xdut.dl3)"][:] = VDD / 2
        with self.assertRaises(MeasureError):
            run.figures()

    def test_record_without_the_new_traces_fails(self):
        # a record written with the save list before EN, CNV and DL were added
        names = [name for name in adc_figures.vectors() if name not in ("v(xdut.en)", "v(xdut.cnv)")]
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(" ".join(["time"] + names) + "\n")
        for row in range(3):
            handle.write(" ".join(["%g" % (row * 1e-9)] + ["0"] * len(names)) + "\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(MeasureError):
            measure.read_wrdata(handle.name, adc_figures.vectors())

    def test_save_list_holds_the_window_and_the_latches(self):
        saved = adc_figures.vectors()
        self.assertEqual(len(saved), len(set(saved)))
        for name in ["v(xdut.en)", "v(xdut.cnv)"] + ["v(xdut.dl%d)" % k for k in range(1, 7)]:
            self.assertIn(name, saved)


class WorstLatencyTest(unittest.TestCase):
    def test_worst_latency_in_either_phase(self):
        # the worst conversion is a calibration one in one run and a level in the other
        for cal_latency, latencies, worst in ((300e-9, [200e-9, 210e-9, 220e-9], 300),
                                              (200e-9, [200e-9, 310e-9, 220e-9], 310)):
            run = SyntheticRun([31, 51, 12], latencies, cal_latency=cal_latency)
            self.assertAlmostEqual(run.figures()["latency_ns"], worst, delta=1.5)


class LogicMovesTest(unittest.TestCase):
    def setUp(self):
        self.run = SyntheticRun([31, 32, 0], [230e-9] * 3)
        self.cal_done = adc_figures.calibration(self.run.time, self.run.wave, VDD)["cal_done"]

    def moves(self):
        return adc_figures.logic_moves(self.run.time, self.run.wave, VDD, self.cal_done)

    def test_quiet_logic(self):
        self.assertEqual(self.moves(), 0)

    def test_each_output_that_moves_is_counted(self):
        late = self.run.time > self.run.sample_times[1]
        self.run.wave["v(cal)"][late] = VDD
        self.assertEqual(self.moves(), 1)
        self.run.wave["v(tap4)"][late] = VDD
        # a trim bit at 1 that falls, and one at 0 that rises
        self.run.wave["v(t1_0)"][late] = 0.0
        self.run.wave["v(t1_3)"][late] = VDD
        self.assertEqual(self.moves(), 4)

    def test_glitch_past_a_third_of_the_supply_counts(self):
        self.run.wave["v(tap0)"][np.argmin(np.abs(self.run.time - self.run.sample_times[2]))] = 0.31 * VDD
        self.assertEqual(self.moves(), 1)

    def test_move_before_cal_done_does_not_count(self):
        early = self.run.time < self.cal_done
        self.run.wave["v(cal)"][early] = VDD
        self.assertEqual(self.moves(), 0)

    def test_cal_done_that_falls_counts(self):
        self.run.wave["v(caldone)"][self.run.time > self.run.sample_times[2]] = 0.0
        self.assertEqual(self.moves(), 1)

    def test_missing_output_fails(self):
        del self.run.wave["v(tap3)"]
        with self.assertRaisesRegex(MeasureError, "tap3"):
            self.moves()

    def test_record_ending_at_cal_done_fails(self):
        with self.assertRaises(MeasureError):
            adc_figures.logic_moves(self.run.time, self.run.wave, VDD, self.run.time[-1])

    def test_mid_rail_output_fails(self):
        self.run.wave["v(t2_1)"][:] = VDD / 2
        with self.assertRaises(MeasureError):
            self.moves()


class PhasePointsTest(unittest.TestCase):
    def test_known_counts(self):
        # 1 ns grid: CLK high 2500 points, conversion up to DONE 230 ns, idle the rest
        run = SyntheticRun([31, 32], [230e-9, 230e-9])
        t0 = run.sample_times[0] - PERIOD / 2 - 1e-6
        counts = adc_figures.phase_points(run.time, run.wave["v(clk)"], run.wave["v(done)"], VDD, t0, t0 + 2e-6)
        self.assertEqual(len(counts), 1)
        high, conversion, idle = counts[0]
        self.assertAlmostEqual(high, 2500, delta=2)
        self.assertAlmostEqual(conversion, 230, delta=2)
        self.assertAlmostEqual(idle, 2270, delta=2)

    def test_denser_steps_are_counted(self):
        run = SyntheticRun([31, 32], [230e-9, 230e-9])
        fall = run.sample_times[0]
        extra = fall + 100e-9 + np.arange(1, 100) * 1e-11
        time = np.sort(np.concatenate([run.time, extra]))
        wave = {name: np.interp(time, run.time, trace) for name, trace in run.wave.items()}
        counts = adc_figures.phase_points(time, wave["v(clk)"], wave["v(done)"], VDD, fall - PERIOD / 2 - 1e-9, fall)
        self.assertAlmostEqual(counts[0][1], 230 + 99, delta=2)
        self.assertAlmostEqual(counts[0][0], 2500, delta=2)

    def test_median_and_empty(self):
        self.assertEqual(adc_figures.median_points([(1, 10, 5), (3, 30, 5), (2, 20, 7)], "test"), [2, 20, 5])
        with self.assertRaises(MeasureError):
            adc_figures.median_points([], "test")

    def test_period_without_done_fails(self):
        run = SyntheticRun([31, 32], [230e-9, 230e-9])
        fall = run.sample_times[0]
        run.wave["v(done)"][(run.time > fall) & (run.time < fall + PERIOD / 2)] = 0.0
        with self.assertRaisesRegex(MeasureError, "no DONE"):
            adc_figures.phase_points(run.time, run.wave["v(clk)"], run.wave["v(done)"], VDD,
                                     fall - PERIOD / 2 - 1e-9, fall)


class EdgeStepTest(unittest.TestCase):
    def test_known_step_across_an_edge(self):
        # 1 ns grid with one 3 ns step from 10 to 13 ns: an edge at 12 ns sees it, one at 20 ns doesn't
        time = np.concatenate([np.arange(0, 11e-9, 1e-9), np.arange(13e-9, 30e-9, 1e-9)])
        self.assertAlmostEqual(adc_figures.largest_step_near(time, [12e-9], 0.5e-9, 1e-9), 3e-9, delta=1e-15)
        self.assertAlmostEqual(adc_figures.largest_step_near(time, [20e-9], 0.5e-9, 1e-9), 1e-9, delta=1e-15)
        # the step just before the window's start counts only if it reaches into it
        self.assertAlmostEqual(adc_figures.largest_step_near(time, [14.2e-9], 0.5e-9, 1e-9), 1e-9, delta=1e-15)
        self.assertAlmostEqual(adc_figures.largest_step_near(time, [13.3e-9], 0.5e-9, 1e-9), 3e-9, delta=1e-15)

    def test_worst_of_several_edges_in_either_order(self):
        time = np.concatenate([np.arange(0, 11e-9, 1e-9), np.arange(13e-9, 30e-9, 0.5e-9)])
        for edges in ([12e-9, 20e-9], [20e-9, 12e-9]):
            self.assertAlmostEqual(adc_figures.largest_step_near(time, edges, 0.5e-9, 1e-9), 3e-9, delta=1e-15)

    def test_edges_outside_the_record_are_left_out(self):
        time = np.arange(0, 30e-9, 1e-9)
        self.assertEqual(adc_figures.largest_step_near(time, [-5e-9, 40e-9], 0.5e-9, 1e-9), 0.0)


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

    def test_differing_codes_named(self):
        found = {"code_00": 0, "code_15": 16, "code_63": 63}
        codes = {"model_code_00": 0, "model_code_15": 15, "model_code_63": 62}
        self.assertEqual(adc_figures.differing(self.LEVELS, found, codes), "15:16/15 63:63/62")
        codes = {"model_code_00": 0, "model_code_15": 16, "model_code_63": 63}
        self.assertEqual(adc_figures.differing(self.LEVELS, found, codes), "none")

    def test_wrong_count_or_code(self):
        found = {"code_00": 0, "code_15": 15, "code_63": 63}
        with self.assertRaises(MeasureError):
            adc_figures.model_agreement(self.LEVELS, found, [0, 15])
        with self.assertRaises(MeasureError):
            adc_figures.model_agreement(self.LEVELS, found, [0, 15, 64])
