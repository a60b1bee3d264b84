import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "run_figures.py")


def make_runs(folder, logs):
    for run, text in logs.items():
        os.makedirs(os.path.join(folder, run))
        with open(os.path.join(folder, run, "run.log"), "w") as handle:
            handle.write(text)


class ReadFigures(unittest.TestCase):
    def test_known_values(self):
        figures = run_figures.read_figures(["tau_ns = 61.5", "x", "mask_mv = 6.2", "mask_mv = -7.1"], ["tau_ns", "mask_mv"])
        self.assertEqual(figures, {"tau_ns": [61.5], "mask_mv": [6.2, -7.1]})

    def test_missing_figure_fails(self):
        with self.assertRaises(run_figures.RunError):
            run_figures.read_figures(["tau_ns = 61.5"], ["tau_ns", "mask_mv"])

    def test_garbled_value_fails(self):
        with self.assertRaises(run_figures.RunError):
            run_figures.read_figures(["tau_ns = 6l.5"], ["tau_ns"])
        with self.assertRaises(run_figures.RunError):
            run_figures.read_figures(["tau_ns = nan"], ["tau_ns"])

    def test_span_in_both_orders(self):
        self.assertEqual(run_figures.span([-3.0, 8.0]), (-3.0, 8.0))
        self.assertEqual(run_figures.span([8.0, -3.0]), (-3.0, 8.0))


class Folder(unittest.TestCase):
    def test_table_and_range(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"slow_sample_2": "vg_margin_mv = 31.0\n", "slow_sample_1": "vg_margin_mv = 12.5\n"})
            text = run_figures.markdown(run_figures.read_runs(folder, ["vg_margin_mv"]), ["vg_margin_mv"])
        lines = text.splitlines()
        self.assertEqual(lines[2], "| slow_sample_1 | 12.5 |")
        self.assertEqual(lines[3], "| slow_sample_2 | 31 |")
        self.assertEqual(lines[4], "| range | 12.5 to 31 |")

    def test_crossing_folder_names(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"slow_vdd_1.32_vddd_1.32_sample_1": "vg_margin_mv = 280\n"})
            table = run_figures.read_runs(folder, ["vg_margin_mv"])
        self.assertEqual(table[0][0], "slow_vdd_1.32_vddd_1.32_sample_1")

    def test_stopped_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt": "tau_ns = 50\ndoAnalyses: TRAN:  Timestep too small\n"})
            with self.assertRaises(run_figures.RunError):
                run_figures.read_runs(folder, ["tau_ns"])

    def test_missing_log_and_folder_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "tt"))
            with self.assertRaises(run_figures.RunError):
                run_figures.read_runs(folder, ["tau_ns"])
            with self.assertRaises(run_figures.RunError):
                run_figures.read_runs(os.path.join(folder, "absent"), ["tau_ns"])

    def test_command_exit_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt": "tau_ns = 50\n"})
            good = subprocess.run([sys.executable, SCRIPT, folder, "tau_ns"], capture_output=True, text=True)
            bad = subprocess.run([sys.executable, SCRIPT, folder, "gain"], capture_output=True, text=True)
        self.assertEqual(good.returncode, 0)
        self.assertIn("| tt | 50 |", good.stdout)
        self.assertEqual(bad.returncode, 1)


if __name__ == "__main__":
    unittest.main()
