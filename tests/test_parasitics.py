import unittest

from itaso import parasitics
from itaso.measure import MeasureError

NETLIST = """* extracted
.subckt other a b
Cw1 o1 VSS 5f
.ends
.subckt slice VDD VSS
+ o1 in2
X1 o1 g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 in2 o1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw1 o1 VSS 1.5e-15
Cw2 hold o1 0.25f
Cw3 o1 in2 2e-15
Cw4 in2 VSS 4e-15
.ends
"""


class WiringTest(unittest.TestCase):
    def test_known_net(self):
        total, share = parasitics.wiring(NETLIST, "o1")
        self.assertAlmostEqual(total * 1e15, 3.75)
        self.assertAlmostEqual(share["hold"] * 1e15, 0.25)
        self.assertAlmostEqual(share["VSS"] * 1e15, 1.5)
        total, share = parasitics.wiring(NETLIST, "in2")
        self.assertAlmostEqual(total * 1e15, 6.0)

    def test_other_cell_not_counted(self):
        total, _ = parasitics.wiring(NETLIST, "o1")
        self.assertLess(total * 1e15, 5.0)

    def test_missing_net_or_cell_fails(self):
        with self.assertRaises(MeasureError):
            parasitics.wiring(NETLIST, "o3")
        with self.assertRaises(MeasureError):
            parasitics.wiring(NETLIST, "o1", cell="comparator")

    def test_schematic_fails(self):
        schematic = ".subckt slice a\nX1 o1 g 0 0 nfet w=1 l=1\n.ends\n"
        with self.assertRaises(MeasureError):
            parasitics.wiring(schematic, "o1")

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            parasitics.wiring(NETLIST.replace("0.25f", "0.2x5"), "o1")

    def test_scale_letters(self):
        self.assertAlmostEqual(parasitics.value("2f"), 2e-15)
        self.assertAlmostEqual(parasitics.value("1.5p"), 1.5e-12)
        self.assertAlmostEqual(parasitics.value("3e-15"), 3e-15)
