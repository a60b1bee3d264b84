import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "logic_bench.py")


class ReadCount(unittest.TestCase):
    def test_known_values(self):
        text = "FAIL x: read trim 3, expected 6\nfailures = 12\nreset_test_samples = 2053\nunknown_outputs = 0\n"
        self.assertEqual(logic_bench.read_count(text, "failures"), 12)
        self.assertEqual(logic_bench.read_count(text, "unknown_outputs"), 0)

    def test_missing_line_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_count("unknown_outputs = 0\n", "failures")

    def test_garbled_value_fails(self):
        for text in ("failures = 1x\n", "failures = -3\n", "failures = nan\n", "failures = \n"):
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.read_count(text, "failures")

    def test_twice_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.read_count("failures = 0\nfailures = 4\n", "failures")


class Simulation(unittest.TestCase):
    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.compile_bench("logic_broken", [os.path.join(CASES, "logic_broken.sv")],
                                          os.path.join(folder, "broken.vvp"))

    def test_fatal_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            image = os.path.join(folder, "fatal.vvp")
            logic_bench.compile_bench("logic_fatal", [os.path.join(CASES, "logic_fatal.sv")], image)
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.run_bench("logic_fatal", image, os.path.join(folder, "fatal.log"))

    def test_silent_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            image = os.path.join(folder, "silent.vvp")
            logic_bench.compile_bench("logic_silent", [os.path.join(CASES, "logic_silent.sv")], image)
            text = logic_bench.run_bench("logic_silent", image, os.path.join(folder, "silent.log"))
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.read_count(text, "failures")

    def test_missing_sources_exit_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, os.path.abspath(SCRIPT)], cwd=folder,
                                    env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("failures =", result.stdout)


if __name__ == "__main__":
    unittest.main()
