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
        # read 29.4 ns after the falling edge, with 1 ns left for DEC
        for value in ("28.5", "29.4", "0", "-3"):
            figures = model_bench.read_figures(case_lines() + [f"slowest_decision_ns = {value}"])
            with self.assertRaises(model_bench.BenchError):
                model_bench.check_decision_time(figures)
        figures = model_bench.read_figures(case_lines() + ["slowest_decision_ns = 28.3"])
        self.assertEqual(model_bench.check_decision_time(figures), 28.3)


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
        self.assertEqual(self.search.count("tran 100p"), 1)
        self.assertNotIn("tran 100p 30n", self.search)
        trials = [line.split("+ ")[1] for line in self.search.splitlines() if line.startswith("let trial = found +")]
        self.assertEqual(trials, ["32", "16", "8", "4", "2", "1", "8", "4", "2", "1", "8", "4", "2", "1"])

    def test_five_clocks_a_trial_and_a_majority(self):
        self.assertEqual(self.search.count("while vote lt 5"), 14)
        self.assertEqual(self.search.count("let majority = ones ge 3"), 14)
        # two settle clocks, then one clock a decision: 72 clocks from clock 0
        self.assertEqual(model_bench.SEARCH_CLOCKS, 72)
        self.assertIn("if cycle ne 71", self.search)

    def test_comp_en_rises_with_the_first_trial(self):
        lines = model_bench.search_block()
        tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
        self.assertIn("alter venable dc = 0", lines[:tran])
        self.assertEqual(lines[tran + 2], "alter venable dc = $&logic_high")
        self.assertLess(tran + 2, lines.index("let trial = found + 32"))

    def test_code_set_after_the_rising_edge(self):
        # 0.5 ns falling edge, 100 ns period, read 0.4 ns after the rising edge at 50.5 ns
        self.assertEqual(model_bench.CLOCK_READ, "50.4n")
        lines = model_bench.clocked_trial("here", "trial", "0")
        self.assertLess(lines.index("alter vtrim5 dc = $&level"), lines.index("  resume"))

    def test_reference_signs(self):
        plus, minus = self.search.split("* k- with INN raised")
        self.assertIn("if majority eq 1", plus.split("* k+ with INP raised")[1])
        self.assertIn("if majority eq 0", minus)
        self.assertNotIn("if majority eq 1", minus)
        self.assertIn("min(transistor_trim_code + trial, 63)", plus)
        self.assertIn("max(transistor_trim_code - trial, 0)", minus)

    def test_draw_read_after_the_search_and_after_the_curve(self):
        self.assertEqual(self.text.count(self.probe), 2)
        self.assertLess(self.text.index("draw_search_mv = 1000"), self.text.index("* threshold_code32_mv"))
        self.assertGreater(self.text.index("draw_curve_mv = 1000"), self.text.index("* threshold_centre_mv"))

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
        # 2 span / 2^halvings: 16 mV / 256, 4 mV / 64, 3 mV / 64 and 0.5 mV / 16
        curve = model_bench.curve_block()
        limits = [line.split(" gt ")[1].split(" and ")[0] for line in curve if "while high - low gt" in line]
        self.assertEqual([float(limit) for limit in limits],
                         [6.25e-05, 6.25e-05, 6.25e-05] + [4.6875e-05] * 6 + [3.125e-05])

    def test_every_grid_code_measured(self):
        for code in model_bench.GRID:
            self.assertIn(f'echo "threshold_code{code}_mv = $&threshold_code{code}_mv"', self.text)


class Clocked(unittest.TestCase):
    def setUp(self):
        self.text = model_bench.deck("header.spice", "cells.spice", 0.175, 1.2e6, "@probe")
        self.lines = [line.strip() for line in self.text.splitlines()]

    def test_one_transient_for_the_whole_die(self):
        self.assertEqual(sum(line.startswith("tran ") for line in self.lines), 1)
        self.assertIn("tran 100p 60u 0 5n", self.lines)
        self.assertNotIn("reset", self.lines)
        self.assertLess(self.text.index("option noopiter"), self.text.index("\nop\n"))

    def test_every_stop_resumes(self):
        stops = sum(line.startswith("stop when time ge") for line in self.lines)
        self.assertEqual(self.lines.count("resume"), stops - 1)
        self.assertNotIn("stop when xcomparator", self.text)

    def test_decision_needs_one_latch_side_and_dec_on_its_rail(self):
        lines = model_bench.clocked_decision("here", "probe_read")
        self.assertIn("let left_won = vecmax(in_window * spread) gt half_supply", lines)
        self.assertIn("let right_won = vecmin(in_window * spread) lt -half_supply", lines)
        self.assertIn("if (fired gt probe_read - 1n) + (left_won eq right_won) gt 0", lines)
        self.assertIn("if left_won * (level_decision lt dec_high) + right_won * (level_decision gt dec_low) gt 0", lines)
        self.assertEqual(sum(line.strip() == "quit 1" for line in lines), 3)

    def test_seen_half_a_nanosecond_after_the_falling_edge(self):
        lines = model_bench.clocked_decision("here", "clock_read")
        self.assertIn("let seen_time = edge_time + 0.5n", lines)
        self.assertIn("let after = difference[last]", lines)

    def test_probe_input_set_at_the_read_of_the_clock_before(self):
        block = model_bench.bisect_block("threshold_code48_mv", 48, 0, "0.02", "0.0015", 6)
        alter = block.index("  alter vhalf_right dc = $&half")
        self.assertEqual(block[alter + 1:alter + 6], [
            "  let cycle = cycle + 1",
            "  let edge_time = first_edge + cycle * clock_period",
            "  let stop_time = edge_time + probe_read",
            "  stop when time ge $&stop_time",
            "  resume",
        ])
        self.assertEqual(model_bench.PROBE_READ, "29.4n")

    def test_each_code_warmed_by_one_clock_at_its_first_input(self):
        curve = model_bench.curve_block()
        self.assertEqual(curve.count("* one clock at the new code and the first input before the first probe"), 10)
        block = model_bench.bisect_block("threshold_code48_mv", 48, 0, "0.02", "0.0015", 6)
        warm = block.index("let probe = 0.02")
        self.assertLess(block.index("alter vtrim5 dc = $&level"), warm)
        self.assertIn("  let probe = (low + high) / 2", block[warm:])

    def test_code_changes_after_a_rising_edge(self):
        block = model_bench.bisect_block("threshold_code48_mv", 48, 0, "0.02", "0.0015", 6)
        self.assertEqual(block[1], "let stop_time = first_edge + cycle * clock_period + clock_read")
        self.assertLess(block.index("  resume"), block.index("alter vtrim0 dc = $&level"))

    def test_held_reference_from_the_later_four_of_each_trial(self):
        search = "\n".join(model_bench.search_block())
        self.assertEqual(search.count("let held_sum = held_sum + seen"), 8)
        self.assertEqual(search.count("  if vote gt 0\n    let held_sum"), 8)
        self.assertIn("let vref_plus_mv = 1000 * held_sum / held_count", search)
        self.assertIn("let vref_minus_mv = -1000 * held_sum / held_count", search)

    def test_only_code_32_measures_the_kick(self):
        curve = "\n".join(model_bench.curve_block())
        first, rest = curve.split("* threshold_code40_mv", 1)
        self.assertGreater(first.count("let kick_sum = kick_sum + (after - seen)"), 0)
        self.assertEqual(rest.count("kick_sum = kick_sum"), 0)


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
    def run_script(self, log_name, status=0, environment_extra=None, error_line=""):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        fake = os.path.join(folder.name, "bin")
        os.mkdir(fake)
        ngspice = os.path.join(fake, "ngspice")
        with open(ngspice, "w") as handle:
            handle.write(f"#!/bin/sh\ncat {os.path.join(CASES, log_name)}\necho '{error_line}' >&2\nexit {status}\n")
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

    def test_error_on_the_error_stream_fails(self):
        result = self.run_script("model_ngspice.log", error_line="Error: no such vector threshold_code56_mv")
        self.assertEqual(result.returncode, 1)
        self.assertIn("ngspice.err", result.stderr)

    def test_pause_messages_on_the_error_stream_pass(self):
        result = self.run_script("model_ngspice.log", error_line="12: condition met: stop  when time >= 5.09e-08")
        self.assertEqual(result.returncode, 0, result.stderr)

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
