import unittest

from itaso.session import signoff_environment

GOOD = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
        "SIGNOFF_VDD": "1.7", "SIGNOFF_TEMP": "-40", "SIGNOFF_VREF": "1.0"}


class EnvironmentTest(unittest.TestCase):
    def test_values(self):
        found = signoff_environment("offset", GOOD)
        self.assertEqual(found.folder, "/run")
        self.assertEqual(found.vdd, 1.7)
        self.assertEqual(found.temp, -40.0)
        self.assertEqual(found.vref, 1.0)

    def test_missing_fails(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            broken = dict(GOOD)
            del broken[name]
            with self.assertRaises(SystemExit) as caught:
                signoff_environment("offset", broken)
            self.assertIn("offset", str(caught.exception))

    def test_garbled_fails(self):
        with self.assertRaises(SystemExit):
            signoff_environment("drift", dict(GOOD, SIGNOFF_VDD="1.7V"))


if __name__ == "__main__":
    unittest.main()
