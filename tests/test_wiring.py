import os
import unittest

from itaso import wiring
from model import converter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PORTS = "vdd 0 vref bus en enb az1 az1b az2 az2b az3 az3b smp smpb cnv cnvb stb{k} rel vbn vbp cal"


def top(groups, name="itaso"):
    lines = [".subckt %s a b" % name, "* a comment"]
    for k, inputs in sorted(groups.items()):
        lines.append("xs%d %s" % (k, PORTS.format(k=k)))
        lines.append("+ %s t0 t1 t2 t3 DL%d DF%d slice" % (" ".join(inputs), k, k))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def canonical_nets():
    return {k: ["DF%d" % j if j < k else "VDD" if j == k else "VSS" for j in range(1, 7)] for k in range(1, 7)}


class GroupInputs(unittest.TestCase):
    def test_the_converter_is_canonical(self):
        self.assertEqual(wiring.read(os.path.join(ROOT, "cells/itaso.spice")), converter.canonical_wiring())

    def test_swapped_inputs_are_read(self):
        nets = canonical_nets()
        nets[3] = ["DF2", "DF1", "VDD", "VSS", "VSS", "VSS"]
        found = wiring.group_inputs(top(nets))
        self.assertEqual(found[3], ("D2", "D1", "VDD", "VSS", "VSS", "VSS"))
        self.assertEqual(found[4], ("D1", "D2", "D3", "VDD", "VSS", "VSS"))

    def test_other_subcircuit_ignored(self):
        with self.assertRaises(wiring.WiringError):
            wiring.group_inputs(top(canonical_nets(), name="other"))

    def test_missing_slice(self):
        nets = canonical_nets()
        del nets[6]
        with self.assertRaises(wiring.WiringError):
            wiring.group_inputs(top(nets))

    def test_unknown_net(self):
        nets = canonical_nets()
        nets[2][1] = "TAP0"
        with self.assertRaises(wiring.WiringError):
            wiring.group_inputs(top(nets))

    def test_lower_decision(self):
        nets = canonical_nets()
        nets[2][0] = "DF4"
        with self.assertRaises(wiring.WiringError):
            wiring.group_inputs(top(nets))

    def test_short_instance(self):
        text = top(canonical_nets()).replace(" t0 t1 t2 t3 DL1", " t0 t1 t2 DL1")
        with self.assertRaises(wiring.WiringError):
            wiring.group_inputs(text)

    def test_missing_file(self):
        with self.assertRaises(wiring.WiringError):
            wiring.read(os.path.join(ROOT, "cells/no_such_file.spice"))


if __name__ == "__main__":
    unittest.main()
