import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import reliability_bench  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "reliability_bench.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_lines():
    with open(os.path.join(CASES, "reliability_run.log")) as handle:
        return handle.read().splitlines()


def replaced(name, text):
    return [f"{name} = {text}" if line.startswith(name + " =") else line for line in case_lines()]


class Records(unittest.TestCase):
    def test_case_log(self):
        figures = reliability_bench.read_figures(case_lines())
        reliability_bench.check(figures)
        self.assertAlmostEqual(figures["ber"], 3 / 127000, places=9)
        self.assertEqual(figures["ber_1200mv_27c"], 0)
        self.assertAlmostEqual(figures["inter_die_hd"], 0.499)

    def test_missing_point_fails(self):
        lines = [line for line in case_lines() if not line.startswith("ber_1320mv_70c")]
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.read_figures(lines)

    def test_garbled_value_fails(self):
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.read_figures(replaced("inter_die_hd", "0.4x"))

    def test_repeated_figure_fails(self):
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.read_figures(case_lines() + ["ber = 0"])

    def test_ber_off_by_two_fails(self):
        figures = reliability_bench.read_figures(replaced("ber", "4.724410e-05"))
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.check(figures)

    def test_fraction_above_one_fails(self):
        figures = reliability_bench.read_figures(replaced("masked_fraction", "1.5"))
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.check(figures)

    def test_fewer_dies_fail(self):
        figures = reliability_bench.read_figures(replaced("dies", "999"))
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.check(figures)

    def test_no_reads_fails(self):
        figures = reliability_bench.read_figures(replaced("bit_reads", "0"))
        with self.assertRaises(reliability_bench.BenchError):
            reliability_bench.check(figures)

    def test_script_without_folder_fails(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True)
        self.assertEqual(result.returncode, 1)


class Testbench(unittest.TestCase):
    def test_few_dies(self):
        # a short run of the same testbench, so that its figures and the parser agree
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            program = os.path.join(folder, "reliability.vvp")
            root = os.path.join(os.path.dirname(__file__), "..")
            subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "secmask_reliability", "-o", program,
                            os.path.join(root, "tb", "secmask_reliability.sv"),
                            os.path.join(root, "model", "secmask_model.sv"),
                            os.path.join(root, "rtl", "secmask_controller.sv")], check=True, capture_output=True)
            result = subprocess.run(["vvp", "-n", program, "+dies=4"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0)
        figures = reliability_bench.read_figures(result.stdout.splitlines())
        reliability_bench.check(figures, dies=4)
        self.assertEqual(figures["dies"], 4)
        self.assertGreater(figures["masked_fraction"], 0)
        self.assertLess(figures["masked_fraction"], 0.5)
