import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import key_figures  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "key_figures.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def log_lines(bits, cal_error=0):
    lines = ["trim_code = 31", f"cal_error = {cal_error}"]
    for index, (difference, key, stable) in enumerate(bits):
        lines += [f"bit{index}_difference_mv = {difference}", f"bit{index}_key = {key}", f"bit{index}_stable = {stable}"]
    return lines


class CorrectFraction(unittest.TestCase):
    def test_all_correct(self):
        bits = [(20.0, 1, 1), (-30.0, 0, 1)] + [(5.0, 0, 0)] * 14
        self.assertEqual(key_figures.correct_fraction(key_figures.read_bits(log_lines(bits))), 1.0)

    def test_swapped_sign_fails(self):
        bits = [(20.0, 0, 1), (-30.0, 1, 1)] + [(5.0, 1, 1)] * 14
        self.assertEqual(key_figures.correct_fraction(key_figures.read_bits(log_lines(bits))), 0.0)

    def test_unstable_counts_wrong(self):
        bits = [(20.0, 1, 0), (-30.0, 0, 1), (12.0, 1, 1), (-11.5, 0, 1)] + [(0.0, 0, 1)] * 12
        self.assertAlmostEqual(key_figures.correct_fraction(key_figures.read_bits(log_lines(bits))), 0.75)

    def test_window_is_strict_and_symmetric(self):
        bits = [(11.0, 0, 0), (-11.0, 1, 0), (11.01, 1, 1), (-11.01, 0, 1)] + [(0.0, 0, 0)] * 12
        self.assertEqual(key_figures.correct_fraction(key_figures.read_bits(log_lines(bits))), 1.0)

    def test_order_does_not_matter(self):
        bits = [(40.0, 1, 1), (-15.0, 1, 1)] + [(0.0, 0, 0)] * 14
        forward = key_figures.correct_fraction(key_figures.read_bits(log_lines(bits)))
        backward = key_figures.correct_fraction(key_figures.read_bits(log_lines(bits[::-1])))
        self.assertEqual(forward, 0.5)
        self.assertEqual(backward, 0.5)

    def test_no_qualified_bit_has_no_value(self):
        bits = [(3.0, 1, 1)] * 16
        self.assertIsNone(key_figures.correct_fraction(key_figures.read_bits(log_lines(bits))))

    def test_cal_error_voids_the_key(self):
        bits = [(20.0, 1, 1), (-30.0, 0, 1)] + [(5.0, 0, 0)] * 14
        lines = log_lines(bits, cal_error=1)
        fraction = key_figures.correct_fraction(key_figures.read_bits(lines), key_figures.read_cal_error(lines))
        self.assertEqual(fraction, 0.0)

    def test_cal_error_clear_keeps_the_key(self):
        bits = [(20.0, 1, 1), (-30.0, 1, 1)] + [(5.0, 0, 0)] * 14
        lines = log_lines(bits, cal_error=0)
        fraction = key_figures.correct_fraction(key_figures.read_bits(lines), key_figures.read_cal_error(lines))
        self.assertEqual(fraction, 0.5)


class BadInput(unittest.TestCase):
    def test_missing_cal_error_fails(self):
        lines = [line for line in log_lines([(20.0, 1, 1)] * 16) if not line.startswith("cal_error")]
        with self.assertRaises(key_figures.LogError):
            key_figures.read_cal_error(lines)

    def test_cal_error_twice_fails(self):
        lines = log_lines([(20.0, 1, 1)] * 16) + ["cal_error = 0"]
        with self.assertRaises(key_figures.LogError):
            key_figures.read_cal_error(lines)

    def test_garbled_cal_error_fails(self):
        lines = log_lines([(20.0, 1, 1)] * 16, cal_error="0.5")
        with self.assertRaises(key_figures.LogError):
            key_figures.read_cal_error(lines)

    def test_missing_bit_fails(self):
        lines = log_lines([(20.0, 1, 1)] * 16)
        lines = [line for line in lines if not line.startswith("bit7_stable")]
        with self.assertRaises(key_figures.LogError):
            key_figures.read_bits(lines)

    def test_garbled_value_fails(self):
        lines = log_lines([(20.0, 1, 1)] * 16)
        lines[1] = "bit0_difference_mv = nan-ish"
        with self.assertRaises(key_figures.LogError):
            key_figures.read_bits(lines)

    def test_flag_not_binary_fails(self):
        lines = log_lines([(20.0, 1, 1)] * 16)
        lines[2] = "bit0_key = 0.6"
        with self.assertRaises(key_figures.LogError):
            key_figures.read_bits(lines)

    def test_script_fails_on_missing_file(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "no_such.log")], capture_output=True)
        self.assertNotEqual(result.returncode, 0)

    def test_script_on_case_log(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "key_run.log")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("correct_fraction = 0.8000", result.stdout)

    def test_script_on_cal_error_log(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "key_cal_error.log")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("correct_fraction = 0.0000", result.stdout)

    def test_script_fails_on_truncated_log(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "key_truncated.log")], capture_output=True)
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()
