import os
import stat
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_bench.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def case_lines():
    with open(os.path.join(CASES, "model_ngspice.log")) as handle:
        return handle.read().splitlines()


class Figures(unittest.TestCase):
    def test_case_log(self):
        figures = model_bench.read_figures(case_lines())
        self.assertEqual(figures["transistor_trim_code"], 26)
        self.assertAlmostEqual(figures["threshold_code40_mv"], 15.8235)
        self.assertEqual(model_bench.check_draw(figures), -2.11165)

    def test_garbled_value_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_figures(["kick_mv = 1.2.3"])

    def test_nan_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_figures(["kick_mv = nan"])

    def test_other_draw_fails(self):
        figures = model_bench.read_figures(case_lines() + ["draw_curve_mv = -2.2"])
        with self.assertRaises(model_bench.BenchError):
            model_bench.check_draw(figures)

    def test_missing_threshold_fails(self):
        lines = [line for line in case_lines() if not line.startswith("threshold_code56_mv")]
        with self.assertRaises(model_bench.BenchError):
            model_bench.model_parameters(model_bench.read_figures(lines), 1.2, 27)

    def test_parameters_hold_the_curve_and_no_noise(self):
        text = model_bench.model_parameters(model_bench.read_figures(case_lines()), 1.08, 0)
        self.assertIn("threshold_code56_mv 34.890800", text)
        self.assertIn("vref_minus_mv 6.732020", text)
        self.assertIn("noise_mv 0", text)
        self.assertIn("curve_temp 0", text)


class DecisionTime(unittest.TestCase):
    def test_case_log(self):
        self.assertEqual(model_bench.check_decision_time(model_bench.read_figures(case_lines())), 6.90959)

    def test_missing_fails(self):
        lines = [line for line in case_lines() if not line.startswith("slowest_decision_ns")]
        with self.assertRaises(model_bench.BenchError):
            model_bench.check_decision_time(model_bench.read_figures(lines))

    def test_past_the_window_fails(self):
        # 30 ns window, clock edge at 0.5 ns
        for value in ("29.6", "0", "-3"):
            figures = model_bench.read_figures(case_lines() + [f"slowest_decision_ns = {value}"])
            with self.assertRaises(model_bench.BenchError):
                model_bench.check_decision_time(figures)
        figures = model_bench.read_figures(case_lines() + ["slowest_decision_ns = 29.4"])
        self.assertEqual(model_bench.check_decision_time(figures), 29.4)


class Compare(unittest.TestCase):
    def test_known_answer(self):
        figures = model_bench.compare((30, 6, 7), (31, 5, 7))
        self.assertEqual(figures["trim_code_error"], 1)
        self.assertEqual(figures["mask_step_plus_difference"], -1)
        self.assertEqual(figures["mask_step_minus_difference"], 0)

    def test_both_orders(self):
        forward = model_bench.compare((30, 6, 7), (33, 8, 5))
        backward = model_bench.compare((33, 8, 5), (30, 6, 7))
        self.assertEqual(forward["trim_code_error"], 3)
        self.assertEqual(backward["trim_code_error"], 3)
        self.assertEqual(forward["mask_step_plus_difference"], 2)
        self.assertEqual(backward["mask_step_plus_difference"], -2)

    def test_fraction_is_not_a_code(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.compare((30.5, 6, 7), (31, 5, 7))


class Deck(unittest.TestCase):
    def setUp(self):
        self.probe = "@n.xcomparator.x134.nsg13_lv_pmos[delvto]"
        self.text = model_bench.deck("header.spice", "cells.spice", 0.175, 1.2e6, self.probe)
        self.search = "\n".join(model_bench.search_block())

    def test_search_as_the_controller(self):
        self.assertEqual(self.search.count("tran 100p 30n"), 14)
        trials = [line.split("+ ")[1] for line in self.search.splitlines() if line.startswith("let trial = found +")]
        self.assertEqual(trials, ["32", "16", "8", "4", "2", "1", "8", "4", "2", "1", "8", "4", "2", "1"])

    def test_reference_signs(self):
        plus, minus = self.search.split("* k- with INN raised")
        self.assertIn("if decision eq 1", plus.split("* k+ with INP raised")[1])
        self.assertIn("if decision eq 0", minus)
        self.assertNotIn("if decision eq 1", minus)
        self.assertIn("min(transistor_trim_code + trial, 63)", plus)
        self.assertIn("max(transistor_trim_code - trial, 0)", minus)

    def test_one_run_with_both_draws(self):
        self.assertEqual(self.text.count(self.probe), 2)
        self.assertEqual(self.text.count("\nreset\n"), 1)
        self.assertLess(self.text.index("draw_search_mv = 1000"), self.text.index("\nreset\n"))
        self.assertGreater(self.text.index("draw_curve_mv = 1000"), self.text.index("\nreset\n"))

    def test_missed_span_is_bracketed_by_count(self):
        block = "\n".join(model_bench.bisect_block("threshold_code48_mv", 48, 0, "0.02", "0.0015", 6))
        self.assertIn("while count lt 6", block)
        self.assertIn("while edge ne 0 and steps lt 8", block)
        self.assertIn("let reach = 2 * reach", block)
        # the bracket is halved to the width of the first span after six halvings: 3 mV / 64
        self.assertIn("while high - low gt 4.6875e-05 and count lt 20", block)
        self.assertIn("if decision eq (edge gt 0)", block)

    def test_edge_checked_after_two_alike(self):
        block = model_bench.bisect_block("threshold_code48_mv", 48, 0, "0.02", "0.0015", 6)
        check = block.index("  if count eq 2 & (ones eq 0 | ones eq 2)")
        self.assertEqual(block[check + 1:check + 3], ["    let edge = 1 - 2 * (ones gt 0)",
                                                      "    let probe = 0.02 + edge * 0.0015"])
        text = "\n".join(block)
        self.assertIn("    if decision eq (edge gt 0)\n      let edge = 0\n    else\n      let count = 6\n    end", text)
        self.assertNotIn("if ones eq 6", text)

    def test_code_32_checks_after_three(self):
        curve = "\n".join(model_bench.curve_block())
        self.assertEqual(curve.count("if count eq 3 & (ones eq 0 | ones eq 3)"), 1)
        self.assertEqual(curve.count("if count eq 2 & (ones eq 0 | ones eq 2)"), 9)

    def test_resolution_of_each_threshold(self):
        # 2 span / 2^halvings: 80 mV / 2048, 4 mV / 64, 3 mV / 64 and 0.5 mV / 16
        curve = model_bench.curve_block()
        limits = [line.split(" gt ")[1].split(" and ")[0] for line in curve if "while high - low gt" in line]
        self.assertEqual([float(limit) for limit in limits],
                         [3.90625e-05, 6.25e-05, 6.25e-05] + [4.6875e-05] * 6 + [3.125e-05])

    def test_every_grid_code_measured(self):
        for code in model_bench.GRID:
            self.assertIn(f'echo "threshold_code{code}_mv = $&threshold_code{code}_mv"', self.text)


class Decide(unittest.TestCase):
    def setUp(self):
        self.lines = model_bench.decide("in a test")
        self.kick_lines = model_bench.decide("in a test", kick=True)

    def test_stops_on_either_latch_node_then_settles(self):
        tran = self.lines.index("tran 100p 30n")
        self.assertEqual(self.lines[:tran], ["stop when xcomparator.latch_left gt $&latch_trip",
                                             "stop when xcomparator.latch_right gt $&latch_trip"])
        self.assertEqual(self.lines[tran + 1], "delete all")
        resume = self.lines.index("resume")
        self.assertEqual(self.lines[resume + 1], "delete all")
        self.assertLess(self.lines.index("if fired gt 30n - 1p"), resume)
        settle = self.lines[self.lines.index("let settled = fired + 2n"):resume]
        self.assertEqual(settle, [
            "let settled = fired + 2n",
            "stop when time ge $&settled",
            "if v(xcomparator.latch_left)[last] gt v(xcomparator.latch_right)[last]",
            "  stop when dec gt $&dec_high",
            "else",
            "  stop when dec lt $&dec_low",
            "end",
        ])

    def test_dec_must_follow_the_latch(self):
        check = [line for line in self.lines if "(margin gt 0)" in line]
        self.assertEqual(check, ["if abs(level_decision - half_supply) lt 0.8 * half_supply"
                                 " | (level_decision gt half_supply) ne (margin gt 0)"])

    def test_figures_read_at_the_end_of_the_settle(self):
        text = "\n".join(self.lines)
        self.assertNotIn("29.9n", text)
        self.assertIn("let after = v(inp)[last] - v(inn)[last]", self.lines)
        self.assertIn("meas tran seen find difference at=0.5n", self.lines)

    def test_kick_read_at_a_fixed_instant(self):
        resume = self.kick_lines.index("resume")
        self.assertEqual(self.kick_lines[resume - 2:resume], ["let settled = 29.9n", "stop when time ge $&settled"])
        self.assertNotIn("stop when dec gt $&dec_high", self.kick_lines)

    def test_only_code_32_measures_the_kick(self):
        curve = "\n".join(model_bench.curve_block())
        first, rest = curve.split("* threshold_code40_mv", 1)
        self.assertEqual(first.count("let settled = 29.9n"), first.count("tran 100p 30n"))
        self.assertEqual(rest.count("let settled = 29.9n"), 0)

    def test_every_evaluation_of_the_deck_stops(self):
        text = model_bench.deck("header.spice", "cells.spice", 0.175, 1.2e6, "@probe")
        evaluations = text.count("tran 100p 30n")
        self.assertEqual(text.count("stop when xcomparator.latch_left gt"), evaluations)
        words = [line.strip() for line in text.splitlines()]
        self.assertEqual(words.count("resume"), evaluations)
        self.assertEqual(text.count("delete all"), 2 * evaluations)
        self.assertLess(text.index("option noopiter"), text.index("\nop\n"))


class DrawDevice(unittest.TestCase):
    def test_extracted_netlist(self):
        with open(os.path.join(CASES, "model_cells.spice")) as handle:
            self.assertEqual(model_bench.draw_device(handle), "@n.xcomparator.x134.nsg13_lv_pmos[delvto]")

    def test_schematic_netlist(self):
        lines = [".subckt secmask_comparator INP INN",
                 "Xfia_right_p fia_right INN fia_top fia_top sg13_lv_pmos w=1u l=0.2u",
                 "Xfia_left_p fia_left INP fia_top fia_top sg13_lv_pmos w=1u l=0.2u", ".ends"]
        self.assertEqual(model_bench.draw_device(lines), "@n.xcomparator.xfia_left_p.nsg13_lv_pmos[delvto]")

    def test_other_side_is_not_taken(self):
        lines = [".subckt secmask_comparator INP INN",
                 "X1 fia_right INN fia_top fia_top sg13_lv_pmos w=1u l=0.2u",
                 "X2 fia_right INP fia_right VSS sg13_lv_nmos w=1u l=0.2u", ".ends"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.draw_device(lines)

    def test_other_cell_is_not_taken(self):
        lines = [".subckt secmask_switches INP INN",
                 "X1 fia_left INP fia_top fia_top sg13_lv_pmos w=1u l=0.2u", ".ends"]
        with self.assertRaises(model_bench.BenchError):
            model_bench.draw_device(lines)


class Script(unittest.TestCase):
    def run_script(self, log_name, status=0, environment_extra=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        fake = os.path.join(folder.name, "bin")
        os.mkdir(fake)
        ngspice = os.path.join(fake, "ngspice")
        with open(ngspice, "w") as handle:
            handle.write(f"#!/bin/sh\ncat {os.path.join(CASES, log_name)}\nexit {status}\n")
        os.chmod(ngspice, stat.S_IRWXU)
        environment = dict(os.environ)
        environment.update({
            "PATH": fake + os.pathsep + os.environ["PATH"], "SIGNOFF_DIR": folder.name,
            "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": os.path.join(CASES, "model_cells.spice"), "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": folder.name,
        })
        environment.update(environment_extra or {})
        return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)

    def test_model_matches_the_case_die(self):
        result = self.run_script("model_ngspice.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("trim_code_error = 0", result.stdout)
        self.assertIn("model_trim_code = 26", result.stdout)
        self.assertIn("mask_step_plus_difference = 0", result.stdout)
        self.assertIn("slowest_decision_ns = 6.910", result.stdout)

    def test_ngspice_failure_fails(self):
        self.assertEqual(self.run_script("model_ngspice.log", status=1).returncode, 1)

    def test_decision_past_the_window_fails(self):
        self.assertEqual(self.run_script("model_late_decision.log").returncode, 1)

    def test_truncated_log_fails(self):
        self.assertEqual(self.run_script("model_truncated.log").returncode, 1)

    def test_missing_netlist_fails(self):
        missing = {"SIGNOFF_NETLIST": os.path.join(CASES, "no_such.spice")}
        self.assertEqual(self.run_script("model_ngspice.log", environment_extra=missing).returncode, 1)

    def test_unknown_process_fails(self):
        self.assertEqual(self.run_script("model_ngspice.log", environment_extra={"SIGNOFF_PROCESS": "nokit"}).returncode, 1)
