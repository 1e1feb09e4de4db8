import json
import unittest

from itaso import flow_figures as ff

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 142.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 21.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
"""

ROUTE_METRICS = json.dumps({"detailedroute__route__drc_errors__iter:0": 142,
                            "detailedroute__route__drc_errors__iter:3": 3,
                            "detailedroute__route__drc_errors": 3})

STA_REPORT = """Found 4 unannotated drivers.
                                 0.6818   slack (MET)
tns max -0.1520
worst slack max -0.0761
worst slack min 0.2091
"""

MAKE_PRINT = ("SLOW_LIB_FILES: /kit/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
              "FAST_LIB_FILES: /kit/sky130_fd_sc_hd__ff_n40C_1v95.lib\n")


class Violations(unittest.TestCase):
    def test_last_line_is_read(self):
        self.assertEqual(ff.route_violations(ROUTE_LOG), 3)

    def test_log_and_metrics_agree(self):
        self.assertEqual(ff.violations(ROUTE_LOG, ROUTE_METRICS), 3)

    def test_clean_route(self):
        log = "[INFO DRT-0199]   Number of violations = 38.\n[INFO DRT-0199]   Number of violations = 0.\n"
        metrics = json.dumps({"detailedroute__route__drc_errors": 0})
        self.assertEqual(ff.violations(log, metrics), 0)

    def test_disagreement_raises(self):
        with self.assertRaises(ff.FlowFiguresError):
            ff.violations(ROUTE_LOG, json.dumps({"detailedroute__route__drc_errors": 142}))

    def test_missing_or_garbled_raises(self):
        clean = "[INFO DRT-0199]   Number of violations = 0.\n"
        garbled = "[INFO DRT-0199]   Number of violations = many.\n"
        for log in ("", "[INFO DRT-0198] Complete detail routing.\n", clean + garbled):
            with self.assertRaises(ff.FlowFiguresError):
                ff.route_violations(log)

    def test_bad_metrics_raise(self):
        for metrics in ("", "{", "[3]", json.dumps({"detailedroute__route__net": 211}),
                        json.dumps({"detailedroute__route__drc_errors": "3"}),
                        json.dumps({"detailedroute__route__drc_errors": 2.5}),
                        json.dumps({"detailedroute__route__drc_errors": True})):
            with self.assertRaises(ff.FlowFiguresError):
                ff.violations(ROUTE_LOG, metrics)


class Metrics(unittest.TestCase):
    REPORT = json.dumps({"finish__design__die__area": 6336.96, "finish__design__instance__count": 278,
                         "finish__design__instance__count__class:fill_cell": 541})

    def test_known_values(self):
        self.assertAlmostEqual(ff.json_metric(self.REPORT, "finish__design__die__area"), 6336.96)
        self.assertEqual(ff.count_metric(self.REPORT, "finish__design__instance__count"), 278)

    def test_missing_or_garbled_raises(self):
        for text, key in ((self.REPORT, "finish__design__core__area"), ("", "finish__design__die__area"),
                          (json.dumps({"finish__design__die__area": None}), "finish__design__die__area"),
                          (json.dumps({"finish__design__die__area": "NaN"}), "finish__design__die__area")):
            with self.assertRaises(ff.FlowFiguresError):
                ff.json_metric(text, key)
        with self.assertRaises(ff.FlowFiguresError):
            ff.count_metric(json.dumps({"cells": -1}), "cells")


class Slacks(unittest.TestCase):
    def test_known_report(self):
        slacks = ff.worst_slacks(STA_REPORT)
        self.assertAlmostEqual(slacks["setup"], -0.0761)
        self.assertAlmostEqual(slacks["hold"], 0.2091)

    def test_missing_side_raises(self):
        for text in ("", "worst slack max 8.6597\n", "worst slack min 0.2091\n", "tns max 0.0000\n"):
            with self.assertRaises(ff.FlowFiguresError):
                ff.worst_slacks(text)

    def test_garbled_or_untimed_raises(self):
        for setup in ("INF", "-INF", "1e+30", "nan", "8.6.5"):
            with self.assertRaises(ff.FlowFiguresError):
                ff.worst_slacks("worst slack max %s\nworst slack min 0.2\n" % setup)

    def test_repeated_raises(self):
        with self.assertRaises(ff.FlowFiguresError):
            ff.worst_slacks(STA_REPORT + "worst slack max 1.0\n")

    def test_worst_over_corners(self):
        self.assertEqual(ff.worst({"slow": 8.66, "fast": 9.45}), 8.66)
        self.assertEqual(ff.worst({"slow": 0.68, "fast": 0.21}), 0.21)
        self.assertEqual(ff.worst({"slow": -0.05, "fast": 0.21}), -0.05)
        self.assertEqual(ff.worst({"slow": 0.21, "fast": -0.05}), -0.05)

    def test_worst_of_nothing_raises(self):
        with self.assertRaises(ff.FlowFiguresError):
            ff.worst({})
        with self.assertRaises(ff.FlowFiguresError):
            ff.worst({"slow": 1.0, "fast": float("nan")})


class MakeVariable(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(ff.make_variable(MAKE_PRINT, "FAST_LIB_FILES"),
                         "/kit/sky130_fd_sc_hd__ff_n40C_1v95.lib")

    def test_missing_empty_or_repeated_raises(self):
        for text in ("", "SLOW_LIB_FILES: \n", "SLOW_LIB_FILES: a\nSLOW_LIB_FILES: b\n",
                     "SLOW_LIB_FILES = a\n"):
            with self.assertRaises(ff.FlowFiguresError):
                ff.make_variable(text, "SLOW_LIB_FILES")


if __name__ == "__main__":
    unittest.main()
