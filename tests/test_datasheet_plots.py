import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402
from run_figures import RunError  # noqa: E402


def make_runs(folder, logs):
    for run, text in logs.items():
        os.makedirs(os.path.join(folder, run))
        with open(os.path.join(folder, run, "run.log"), "w") as handle:
            handle.write(text)


def key_log(first_difference, first_key=1, first_stable=1):
    lines = [f"bit0_difference_mv = {first_difference}", f"bit0_key = {first_key}", f"bit0_stable = {first_stable}"]
    for bit in range(1, 16):
        lines += [f"bit{bit}_difference_mv = {-bit}", f"bit{bit}_key = 0", f"bit{bit}_stable = 1"]
    return "\n".join(lines) + "\n"


class Array(unittest.TestCase):
    def test_known_sigma(self):
        self.assertAlmostEqual(datasheet_plots.sigma([1.0, 3.0]), 2 ** 0.5)
        self.assertAlmostEqual(datasheet_plots.sigma([3.0, 1.0, 2.0]), 1.0)

    def test_one_value_fails(self):
        with self.assertRaises(RunError):
            datasheet_plots.sigma([4.0])

    def test_differences_of_every_run(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": "difference_mv = -12.5\n", "tt_sample_2": "difference_mv = 40\n"})
            self.assertEqual(sorted(datasheet_plots.array_differences(folder)), [-12.5, 40.0])

    def test_void_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": "difference_mv = 3\n", "tt_sample_2": "Timestep too small\n"})
            with self.assertRaises(RunError):
                datasheet_plots.array_differences(folder)


class Keys(unittest.TestCase):
    def test_first_two_dies_in_sample_order(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_10": key_log(99), "tt_sample_2": key_log(-7.5, 0, 0),
                               "tt_sample_1": key_log(12.0), "slow_sample_1": "nothing\n"})
            maps = datasheet_plots.key_maps(folder)
            self.assertEqual([run for run, _ in maps], ["tt_sample_1", "tt_sample_2"])
            self.assertEqual(maps[0][1][0], (12.0, 1, 1))
            self.assertEqual(maps[1][1][0], (-7.5, 0, 0))
            self.assertEqual(maps[1][1][15], (-15.0, 0, 1))

    def test_garbled_key_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": key_log(3, 2), "tt_sample_2": key_log(3)})
            with self.assertRaises(RunError):
                datasheet_plots.key_maps(folder)

    def test_missing_bit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": key_log(3).replace("bit15_key = 0\n", ""), "tt_sample_2": key_log(3)})
            with self.assertRaises(RunError):
                datasheet_plots.key_maps(folder)

    def test_too_few_dies_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": key_log(3)})
            with self.assertRaises(RunError):
                datasheet_plots.key_maps(folder)


class Trim(unittest.TestCase):
    def test_curve_sorted_by_code(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": "threshold_code_63_mv = 40.5\nthreshold_code0_mv = -35\nthreshold_code_32_mv = 1.2\nthreshold_code_x_mv = 3\n"})
            curves = datasheet_plots.trim_curves([("tt", os.path.join(folder, "tt_sample_1"))])
            self.assertEqual(curves, [("tt", [(0, -35.0), (32, 1.2), (63, 40.5)])])

    def test_command_log(self):
        with tempfile.TemporaryDirectory() as folder:
            os.makedirs(os.path.join(folder, "slow_sample_1"))
            with open(os.path.join(folder, "slow_sample_1", "command.log"), "w") as handle:
                handle.write("threshold_code8_mv = -21.4\nthreshold_code0_mv = -32.3\n")
            curves = datasheet_plots.trim_curves([("slow", os.path.join(folder, "slow_sample_1"))])
            self.assertEqual(curves, [("slow", [(0, -32.3), (8, -21.4)])])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(RunError):
                datasheet_plots.trim_curves([("tt", folder)])

    def test_one_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": "threshold_code_0_mv = -35\n"})
            with self.assertRaises(RunError):
                datasheet_plots.trim_curves([("tt", os.path.join(folder, "tt_sample_1"))])

    def test_garbled_threshold_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_runs(folder, {"tt_sample_1": "threshold_code_0_mv = -35\nthreshold_code_8_mv = 1.2.3\n"})
            with self.assertRaises(RunError):
                datasheet_plots.trim_curves([("tt", os.path.join(folder, "tt_sample_1"))])


if __name__ == "__main__":
    unittest.main()
