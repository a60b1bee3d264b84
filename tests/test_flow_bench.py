import os
import subprocess
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "flow_bench.py")


def report(slow_setup, slow_hold, fast_setup, fast_hold, cells="500.0", die="2000.0"):
    return [f"slack slow setup {slow_setup}", f"slack slow hold {slow_hold}",
            f"slack fast setup {fast_setup}", f"slack fast hold {fast_hold}",
            f"area cells {cells}", f"area die {die}"]


class Report(unittest.TestCase):
    def test_known_values(self):
        with open(os.path.join(CASES, "flow_report.log")) as handle:
            figures = flow_bench.read_report(handle)
        self.assertAlmostEqual(figures["setup_slack_ns"], 9.6309, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.1236, places=4)
        self.assertAlmostEqual(figures["hold_slack_slow_ns"], 0.3689, places=4)
        self.assertAlmostEqual(figures["controller_area_um2"], 12682.656, places=3)
        self.assertAlmostEqual(figures["controller_die_area_um2"], 41859.114, places=3)

    def test_worst_in_both_orders(self):
        figures = flow_bench.read_report(report("2.5", "-0.4", "7.0", "0.3"))
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (2.5, -0.4))
        figures = flow_bench.read_report(report("7.0", "0.3", "2.5", "-0.4"))
        self.assertEqual((figures["setup_slack_ns"], figures["hold_slack_ns"]), (2.5, -0.4))

    def test_negative_setup_keeps_its_sign(self):
        figures = flow_bench.read_report(report("-1.25", "0.2", "3.0", "0.1"))
        self.assertEqual(figures["setup_slack_ns"], -1.25)

    def test_missing_corner_fails(self):
        lines = [line for line in report("1", "1", "1", "1") if not line.startswith("slack fast hold")]
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_report(lines)

    def test_missing_area_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_report(report("1", "1", "1", "1")[:4])

    def test_garbled_value_fails(self):
        for bad in ("nan", "1e30", "INF", "abc"):
            with self.assertRaises(flow_bench.FlowError):
                flow_bench.read_report(report("1", bad, "1", "1"))

    def test_cells_beyond_die_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_report(report("1", "1", "1", "1", cells="3000", die="2000"))

    def test_twice_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_report(report("1", "1", "1", "1") + ["slack slow setup 0.5"])


class Violations(unittest.TestCase):
    def test_last_count(self):
        with open(os.path.join(CASES, "flow_route.log")) as handle:
            self.assertEqual(flow_bench.read_violations(handle), 3)

    def test_no_count_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_violations(["[INFO DRT-0198] Complete detail routing."])

    def test_garbled_count_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.read_violations(["[INFO DRT-0199]   Number of violations = 1x."])


class Command(unittest.TestCase):
    def test_missing_flow_exits_nonzero(self):
        env = dict(os.environ, FLOW_HOME="/nonexistent/flow")
        result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("slack", result.stdout)


if __name__ == "__main__":
    unittest.main()
