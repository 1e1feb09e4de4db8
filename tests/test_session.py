import os
import subprocess
import tempfile
import unittest

from itaso import session
from itaso.session import mismatch_seed, signoff_environment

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


class MismatchSeedTest(unittest.TestCase):
    def test_nominal_run_has_an_empty_seed(self):
        self.assertIsNone(mismatch_seed("offset", dict(GOOD, SIGNOFF_SEED="")))

    def test_sample_gives_its_seed(self):
        self.assertEqual(mismatch_seed("offset", dict(GOOD, SIGNOFF_SEED="2")), 2)
        self.assertEqual(mismatch_seed("offset", dict(GOOD, SIGNOFF_SEED="50001")), 50001)

    def test_missing_fails(self):
        with self.assertRaises(SystemExit) as caught:
            mismatch_seed("offset", GOOD)
        self.assertIn("SIGNOFF_SEED", str(caught.exception))

    def test_garbled_fails(self):
        for text in ("x", "1.5", "-3", "0", " ", " 2", "nominal"):
            with self.assertRaises(SystemExit, msg=repr(text)) as caught:
                mismatch_seed("offset", dict(GOOD, SIGNOFF_SEED=text))
            self.assertIn("offset", str(caught.exception))


class MemoryTest(unittest.TestCase):
    def meminfo(self, text):
        handle = tempfile.NamedTemporaryFile("w", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_available(self):
        path = self.meminfo("MemTotal:       24000000 kB\nMemFree:         1000 kB\nMemAvailable:    5123456 kB\n")
        self.assertEqual(session.available_kb(path), 5123456)

    def test_missing_or_garbled_fails(self):
        for text in ("MemTotal: 24000000 kB\n", "MemAvailable: lots\n", "MemAvailable: 5 MB\n"):
            with self.assertRaises(session.SessionError):
                session.available_kb(self.meminfo(text))

    def test_resident_of_a_live_and_an_ended_process(self):
        self.assertGreater(session.resident_kb(os.getpid()), 1000)
        process = subprocess.Popen(["true"])
        process.wait()
        self.assertEqual(session.resident_kb(process.pid), 0)

    def test_start_returns_once_the_process_has_ended(self):
        # a process that never reaches the resident size still releases the start once it ends
        process = session.start_large(["true"], free_kb=0, ready_kb=10 ** 9)
        self.assertEqual(process.wait(), 0)


class AllocatorTest(unittest.TestCase):
    def library(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".so", delete=False)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_preloaded_first_and_the_rest_kept(self):
        path = self.library()
        found = session.ngspice_environment({"PATH": "/bin", "LD_PRELOAD": "/lib/a.so"}, path)
        self.assertEqual(found["LD_PRELOAD"], path + " /lib/a.so")
        self.assertEqual(found["PATH"], "/bin")
        found = session.ngspice_environment({"LD_PRELOAD": path}, path)
        self.assertEqual(found["LD_PRELOAD"], path)

    def test_caller_environment_not_changed(self):
        caller = {"PATH": "/bin"}
        session.ngspice_environment(caller, self.library())
        self.assertEqual(caller, {"PATH": "/bin"})

    def test_missing_allocator_fails(self):
        with self.assertRaises(session.SessionError) as caught:
            session.ngspice_environment({}, "/nonexistent/libjemalloc.so.2")
        self.assertIn("libjemalloc2", str(caught.exception))

    def test_the_installed_allocator_reaches_ngspice(self):
        # the library that the benches preload is installed (.ci/run) and a process sees it mapped
        environment = session.ngspice_environment()
        maps = subprocess.run(["cat", "/proc/self/maps"], env=environment, capture_output=True,
                              text=True, check=True).stdout
        self.assertIn(os.path.basename(session.ALLOCATOR), maps)


if __name__ == "__main__":
    unittest.main()
