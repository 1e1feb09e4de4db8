import unittest

import numpy as np

from itaso import latch_figures
from itaso.measure import MeasureError

VDD = 1.8

DFF = """
.subckt ff D C CB CM CMB Q VDD VSS
XMP m CM D VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMN D CMB m VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSP s CB mb VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XSN s C mb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends ff
.subckt latches DL1 STB DOUT0 VDD VSS
* the flip-flop's instance line, continued
XF0 DL1 ck cb
+ cm cmb DOUT0 VDD VSS ff
.ends latches
"""


def ramp(start, width, rising, stop=40e-9):
    """A trace on a 10 ps grid: VDD to 0 (or 0 to VDD) linearly from `start` over `width`."""
    time = np.arange(0, stop, 10e-12)
    frac = np.clip((time - start) / width, 0.0, 1.0)
    return time, VDD * (frac if rising else 1.0 - frac)


def clocks(slave_n, slave_p, master_p, master_n, width=1e-9):
    """Gate traces: the slave's nfet gate and the master's pfet gate fall, the others rise."""
    time, sn = ramp(slave_n, width, False)
    _, sp = ramp(slave_p, width, True)
    _, mp = ramp(master_p, width, False)
    _, mn = ramp(master_n, width, True)
    return time, {"slave_n": sn, "slave_p": sp, "master_p": mp, "master_n": mn}


class PassGateNetsTest(unittest.TestCase):
    def test_split_phases(self):
        nets = latch_figures.pass_gate_nets(DFF, top="latches", flop="XF0")
        self.assertEqual(nets, {"master_p": "cm", "master_n": "cmb", "slave_p": "cb", "slave_n": "ck",
                                "master_node": "m"})

    def test_same_phase(self):
        text = DFF.replace("XMP m CM D", "XMP m C D").replace("XMN D CMB m", "XMN D CB m")
        nets = latch_figures.pass_gate_nets(text, top="latches", flop="XF0")
        self.assertEqual((nets["master_p"], nets["master_n"]), ("ck", "cb"))

    def test_missing_device_fails(self):
        with self.assertRaises(MeasureError):
            latch_figures.pass_gate_nets(DFF.replace("XSN s C mb", "XSX s C mb"), top="latches", flop="XF0")

    def test_wrong_port_count_fails(self):
        with self.assertRaises(MeasureError):
            latch_figures.pass_gate_nets(DFF.replace("+ cm cmb DOUT0", "+ cm DOUT0"), top="latches", flop="XF0")

    def test_missing_instance_fails(self):
        with self.assertRaises(MeasureError):
            latch_figures.pass_gate_nets(DFF, top="latches", flop="XF5")


class CloseToOpenTest(unittest.TestCase):
    def test_known_margin(self):
        # slave closed when its nfet gate is below 0.2 VDD (10 + 0.8 ns) and its pfet gate above
        # 0.8 VDD (9.8 + 0.8 ns): 10.8 ns; master opens when its nfet gate passes 0.2 VDD
        # (12.9 + 0.2 ns) before its pfet gate passes 0.8 VDD (13 + 0.2 ns): 13.1 ns
        time, nets = clocks(10e-9, 9.8e-9, 13e-9, 12.9e-9)
        margin = latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)
        self.assertAlmostEqual(margin * 1e9, 2.3, delta=0.02)

    def test_later_closing_device_counts_either_order(self):
        time, nets = clocks(10e-9, 11e-9, 15e-9, 15e-9)
        first = latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)
        time, nets = clocks(11e-9, 10e-9, 15e-9, 15e-9)
        second = latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)
        # the slave closes at 11.8 ns either way; the master opens at 15.2 ns
        self.assertAlmostEqual(first * 1e9, 3.4, delta=0.02)
        self.assertAlmostEqual(second * 1e9, 3.4, delta=0.02)

    def test_earlier_opening_device_counts_either_order(self):
        time, nets = clocks(10e-9, 10e-9, 14e-9, 15e-9)
        first = latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)
        time, nets = clocks(10e-9, 10e-9, 15e-9, 14e-9)
        second = latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)
        self.assertAlmostEqual(first * 1e9, 14.2 - 10.8, delta=0.02)
        self.assertAlmostEqual(second * 1e9, 14.2 - 10.8, delta=0.02)

    def test_same_phase_is_negative(self):
        # master on the slave's own gates: it starts to open (10.2 ns) before the slave has
        # closed (10.8 ns)
        time, nets = clocks(10e-9, 10e-9, 10e-9, 10e-9)
        margin = latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)
        self.assertAlmostEqual(margin * 1e9, -0.6, delta=0.02)

    def test_no_edge_in_window_fails(self):
        time, nets = clocks(10e-9, 10e-9, 13e-9, 13e-9)
        with self.assertRaises(MeasureError):
            latch_figures.close_to_open(time, nets, VDD, 5e-9, 12e-9)

    def test_missing_trace_fails(self):
        time, nets = clocks(10e-9, 10e-9, 13e-9, 13e-9)
        del nets["master_n"]
        with self.assertRaises(MeasureError):
            latch_figures.close_to_open(time, nets, VDD, 5e-9, 30e-9)


class MaxStepTest(unittest.TestCase):
    def test_known_step(self):
        time = np.concatenate([np.arange(0, 10e-9, 20e-12), [10.05e-9], np.arange(10.1e-9, 20e-9, 10e-12)])
        self.assertAlmostEqual(latch_figures.max_step(time, 1e-9, 19e-9) * 1e12, 50, delta=0.01)
        self.assertAlmostEqual(latch_figures.max_step(time, 11e-9, 19e-9) * 1e12, 10, delta=0.01)

    def test_window_outside_fails(self):
        time = np.arange(0, 10e-9, 20e-12)
        with self.assertRaises(MeasureError):
            latch_figures.max_step(time, 1e-9, 11e-9)


class ReadWordTest(unittest.TestCase):
    def test_word_and_unheld(self):
        time = np.array([0.0, 1e-9, 2e-9])
        bits = [np.array([VDD, VDD, 0.0]), np.array([0.0, VDD, VDD]), np.array([VDD, VDD, VDD])]
        self.assertEqual(latch_figures.read_word(time, bits, 0.0, VDD), 0b101)
        self.assertEqual(latch_figures.read_word(time, bits, 1e-9, VDD), 0b111)
        # half-way down, bit 0 is at VDD / 2: no logic level
        self.assertEqual(latch_figures.read_word(time, bits, 1.5e-9, VDD), -1)
        self.assertEqual(latch_figures.read_word(time, bits, 2e-9, VDD), 0b110)

    def test_outside_fails(self):
        time = np.array([0.0, 1e-9])
        with self.assertRaises(MeasureError):
            latch_figures.read_word(time, [np.array([0.0, 0.0])], 2e-9, VDD)


class HoldErrorsTest(unittest.TestCase):
    def test_counts_words_that_change(self):
        reads = [(12, [12, 12, 12]), (51, [51, 50, 50]), (63, [63, 63, -1]), (7, [7, 7, 7])]
        self.assertEqual(latch_figures.hold_errors(reads), 2)

    def test_change_in_either_read(self):
        self.assertEqual(latch_figures.hold_errors([(51, [50, 51])]), 1)
        self.assertEqual(latch_figures.hold_errors([(51, [51, 50])]), 1)

    def test_empty_fails(self):
        with self.assertRaises(MeasureError):
            latch_figures.hold_errors([])
        with self.assertRaises(MeasureError):
            latch_figures.hold_errors([(5, [])])


def load(reads, margins, leads, steps):
    return {"reads": reads, "margins": margins, "leads": leads, "steps": steps}


class InCodeOrderTest(unittest.TestCase):
    def test_code_order(self):
        self.assertEqual(latch_figures.in_code_order({2: "c", 0: "a", 1: "b"}, 3), ["a", "b", "c"])

    def test_missing_or_extra_code_fails(self):
        with self.assertRaises(MeasureError):
            latch_figures.in_code_order({0: "a", 2: "c"}, 3)
        with self.assertRaises(MeasureError):
            latch_figures.in_code_order({0: "a", 1: "b", 2: "c", 3: "d"}, 3)


class GatherTest(unittest.TestCase):
    # two loads of two codes: load A loses code 1's word and starts code 0 wrong
    A = load([(3, [3, 3, 3]), (1, [1, 0, 0])], [2.0e-9, 1.5e-9], [0.4e-9], [20e-12, 19e-12])
    B = load([(0, [0, 0, 0]), (1, [1, 1, 1])], [1.2e-9, 3.0e-9], [0.7e-9, 0.2e-9], [18e-12])

    def test_known_totals(self):
        totals = latch_figures.gather([self.A, self.B], 2)
        self.assertEqual(totals["hold_errors"], 1)
        self.assertEqual(totals["start_errors"], 1)
        self.assertAlmostEqual(totals["hold_margin"] * 1e9, 1.2)
        self.assertAlmostEqual(totals["dl_to_close"] * 1e9, 0.2)
        self.assertAlmostEqual(totals["max_step"] * 1e12, 20)

    def test_same_worst_either_order(self):
        self.assertEqual(latch_figures.gather([self.A, self.B], 2), latch_figures.gather([self.B, self.A], 2))

    def test_garbled_fails(self):
        for garbled in (dict(self.A, margins=[]), dict(self.A, leads=[0.4e-9, float("nan")]),
                        dict(self.A, steps=["x"]), dict(self.A, reads=self.A["reads"][:1]),
                        dict(self.A, reads=[(3, [3, 3, 3]), (1,)]), {"reads": self.A["reads"]}):
            with self.assertRaises(MeasureError):
                latch_figures.gather([garbled, self.B], 2)
        with self.assertRaises(MeasureError):
            latch_figures.gather([], 2)


if __name__ == "__main__":
    unittest.main()
