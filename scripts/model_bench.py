#!/usr/bin/env python3
"""Model bench: trim curve, V_REF and the transistor search of one die in one ngspice run, then the model in Icarus."""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# array source seen by the switch block at each process corner
# The common mode is the equalize-mode input of the calibration bench in the sign-off run of a clean
# clone of commit 75a0fdd (schematic): 170 to 179 mV at tt, 252 to 261 at slow, 77 to 84 at fast.
# The resistance is tau_balanced_ns over the 21 to 23 fF of each output: 13.5 to 46.0 ns in the array
# bench of that run at tt, and 14.9 to 43.4 ns at slow and 13.3 to 26.7 ns at fast in make crossings
# on commit 416d807 (doc/crossings.md), all schematic.
SOURCES = {
    "tt": {"common_mode": 0.175, "resistance": 1.2e6},
    "ss": {"common_mode": 0.255, "resistance": 1.4e6},
    "ff": {"common_mode": 0.080, "resistance": 1.0e6},
}

# codes of the trim curve, in the order they are measured
GRID = [32, 40, 24, 48, 16, 56, 8, 63, 0]

# device whose drawn threshold shift must be the same in the search and the curve: the first pmos
# of the comparator gated by INP on fia_left, found by its nets, because an extracted netlist
# numbers its devices
DRAW_CELL = "secmask_comparator"
DRAW_GATE = "inp"
DRAW_DRAIN = "fia_left"
DRAW_MODEL = "sg13_lv_pmos"

# clock of the bench: it falls at 0.5 ns and every 100 ns after, and rises 50 ns later. The
# controller's flops change the code and mode just after the rising edge, so the search reads each
# decision 0.4 ns after it. A threshold probe reads its decision and the kick 29.4 ns after the
# falling edge, where the latch has long tripped, and sets the next input there so that the
# source has 70 ns to settle before the hold opens.
CLOCK_EDGE_NS = 0.5
CLOCK_PERIOD_NS = 100
CLOCK_READ = "50.4n"
PROBE_READ = "29.4n"
SEEN_DELAY = "0.5n"
SEARCH_CLOCKS = 2 + 6 * 5 + 2 * 4 * 5
# the step limit only acts between the clock edges, where every node settles smoothly
STEP_LIMIT = "5n"
RUN_LENGTH = "60u"

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(lines):
    """Every 'name = number' line, the last value of a name kept."""
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
        if math.isnan(value) or math.isinf(value):
            raise BenchError(f"{match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source} lacks {', '.join(missing)}")
    return [figures[name] for name in names]


def deck_figures():
    return ([f"threshold_code{code}_mv" for code in GRID]
            + ["centre_step_mv", "vref_plus_mv", "vref_minus_mv", "kick_mv",
               "draw_search_mv", "draw_curve_mv", "transistor_trim_code",
               "transistor_step_plus", "transistor_step_minus"])


def model_parameters(figures, vdd, temp):
    """Parameter file of the model for the die that the deck characterised."""
    require(figures, deck_figures(), "the ngspice log")
    lines = ["# trim curve, centring step, reference and kick from the same ngspice run as the search"]
    for code in sorted(GRID):
        lines.append(f"threshold_code{code}_mv {figures[f'threshold_code{code}_mv']:.6f}")
    for name in ("centre_step_mv", "vref_plus_mv", "vref_minus_mv", "kick_mv"):
        lines.append(f"{name} {figures[name]:.6f}")
    lines.append(f"curve_vdd {vdd}")
    lines.append(f"curve_temp {temp}")
    lines.append("# the transient is noiseless")
    lines.append("noise_mv 0")
    return "\n".join(lines) + "\n"


def compare(transistor, model):
    """Figures of the comparison, from the two sets of search results."""
    code_t, plus_t, minus_t = transistor
    code_m, plus_m, minus_m = model
    for value in (code_t, plus_t, minus_t, code_m, plus_m, minus_m):
        if value != int(value) or value < 0:
            raise BenchError(f"a search result is not a code: {value}")
    return {
        "trim_code_error": abs(code_m - code_t),
        "model_trim_code": code_m,
        "transistor_trim_code": code_t,
        "mask_step_plus_difference": plus_m - plus_t,
        "mask_step_minus_difference": minus_m - minus_t,
        "model_mask_step_plus": plus_m,
        "model_mask_step_minus": minus_m,
        "transistor_mask_step_plus": plus_t,
        "transistor_mask_step_minus": minus_t,
    }


def draw_device(lines):
    """Probe of the drawn threshold shift of the first INP pmos on fia_left in the comparator."""
    inside = False
    for line in lines:
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == DRAW_CELL
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or not words[0].startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        if model == DRAW_MODEL and gate == DRAW_GATE and DRAW_DRAIN in (drain, source):
            return f"@n.xcomparator.{words[0]}.n{DRAW_MODEL}[delvto]"
    raise BenchError(f"no {DRAW_MODEL} gated by {DRAW_GATE.upper()} on {DRAW_DRAIN} in {DRAW_CELL}")


def check_draw(figures):
    search, curve = require(figures, ["draw_search_mv", "draw_curve_mv"], "the ngspice log")
    if search != curve:
        raise BenchError(f"the drawn threshold shift differs between the search ({search} mV) and the curve ({curve} mV)")
    return search


def check_decision_time(figures):
    """Latest trip of the latch after the falling clock edge, which must fall inside the window."""
    (slowest,) = require(figures, ["slowest_decision_ns"], "the ngspice log")
    window = float(PROBE_READ.rstrip("n")) - 1
    if not 0 < slowest < window:
        raise BenchError(f"slowest decision {slowest} ns after the clock edge, outside the {window:g} ns window")
    return slowest


# control-language pieces

def set_code(code_expression, centre_expression):
    lines = [f"let code_now = {code_expression}"]
    for bit in range(6):
        lines.append(f"let level = logic_high * (floor(code_now / {2 ** bit}) - 2 * floor(code_now / {2 ** (bit + 1)}))")
        lines.append(f"alter vtrim{bit} dc = $&level")
    lines.append(f"let level = logic_high * ({centre_expression})")
    lines.append("alter vcentre dc = $&level")
    return lines


def set_mode(read, equalize, reference, sign):
    lines = []
    for name, value in (("vread", read), ("vequalize", equalize), ("vreference", reference), ("vsign", sign)):
        lines.append(f"let level = logic_high * {value}")
        lines.append(f"alter {name} dc = $&level")
    return lines


def clocked_decision(where, read_delay):
    """The decision of the clock whose evaluation began at edge_time, read at the paused instant.

    The latch must have tripped within the evaluation and stayed tripped up to the read, and DEC
    must sit on the rail that the latch drove it to. The output latch holds DEC through the reset
    phase, so the search can read it after the rising edge.
    """
    return [
        "delete all",
        "let last = length(time) - 1",
        f"let in_window = (time gt edge_time) * (time lt edge_time + {read_delay})",
        "let spread = v(xcomparator.latch_left) - v(xcomparator.latch_right)",
        "let undecided = in_window * time * (abs(spread) lt half_supply)",
        "let fired = vecmax(undecided) - edge_time",
        "let left_won = vecmax(in_window * spread) gt half_supply",
        "let right_won = vecmin(in_window * spread) lt -half_supply",
        f"if (fired gt {read_delay} - 1n) + (left_won eq right_won) gt 0",
        f'  echo "error: no decision at clock $&cycle {where}"',
        "  quit 1",
        "end",
        "let level_decision = v(dec)[last]",
        "if left_won * (level_decision lt dec_high) + right_won * (level_decision gt dec_low) gt 0",
        f'  echo "error: DEC does not follow the latch at clock $&cycle {where}"',
        "  quit 1",
        "end",
        "if fired gt slowest_decision",
        "  let slowest_decision = fired",
        "end",
        "let decision = left_won",
        "let decisions = decisions + 1",
        "* input held at the start of the evaluation, and at the read",
        "let difference = v(inp) - v(inn)",
        f"let seen_time = edge_time + {SEEN_DELAY}",
        "let before = time lt seen_time",
        "let index = mean(before) * length(before) - 1",
        "let fraction = (seen_time - time[index]) / (time[index + 1] - time[index])",
        "let seen = difference[index] + fraction * (difference[index + 1] - difference[index])",
        "let after = difference[last]",
        "if abs(seen) gt 0.5",
        f'  echo "error: input of $&seen V at clock $&cycle {where}"',
        "  quit 1",
        "end",
    ]


def next_clock(read_delay):
    """Run on to the read of the next clock's decision."""
    return [
        "let cycle = cycle + 1",
        "let edge_time = first_edge + cycle * clock_period",
        f"let stop_time = edge_time + {read_delay}",
        "stop when time ge $&stop_time",
        "resume",
    ]


def to_rising_edge():
    """Run on to just after the rising edge that ends the present clock, unless already there."""
    return [
        "let stop_time = first_edge + cycle * clock_period + clock_read",
        "let last = length(time) - 1",
        "if time[last] lt stop_time - 1p",
        "  stop when time ge $&stop_time",
        "  resume",
        "  delete all",
        "end",
    ]


def clocked_trial(where, code_expression, centre, reference=False):
    """Five decisions at one code on five clocks, the code set just after the previous rising edge."""
    lines = set_code(code_expression, centre)
    lines += ["let ones = 0", "let vote = 0", "while vote lt 5"]
    lines += ["  " + line for line in next_clock("clock_read") + clocked_decision(where, "clock_read")]
    lines += [
        "  if vote eq 0",
        "    let first = decision",
        "  end",
    ]
    if reference:
        lines += [
            "  if vote gt 0",
            "    let held_sum = held_sum + seen",
            "    let held_count = held_count + 1",
            "  end",
        ]
    lines += [
        "  let ones = ones + decision",
        "  let vote = vote + 1",
        "end",
        "let majority = ones ge 3",
        'echo "trial at code $&code_now: $&ones of 5 decisions 1, the first $&first"',
        "if first ne majority",
        "  let search_first_disagree = search_first_disagree + 1",
        "end",
    ]
    return lines


def search_block():
    """The controller's search, one evaluation a clock with comp_en high from its first trial.

    Two clocks at code 32 in equalize mode with comp_en low stand for the end of the settle phase,
    and comp_en rises at the edge that starts the first trial, as the controller raises it. Then
    six trials of five decisions in equalize mode, and the k+ and k- searches in reference mode
    with the centring unit in, a trial bit kept on a majority of five. The held reference is the
    mean input seen by the later four evaluations of each reference trial.
    """
    lines = ["* settle clocks with comp_en low, equalize mode at code 32"]
    lines += set_mode(0, 1, 0, 0)
    lines += set_code("32", "0")
    lines += [
        "alter venable dc = 0",
        "let cycle = 1",
        "let edge_time = first_edge + cycle * clock_period",
        "let stop_time = edge_time + clock_read",
        "stop when time ge $&stop_time",
        f"tran 100p {RUN_LENGTH} 0 {STEP_LIMIT}",
        "delete all",
        "alter venable dc = $&logic_high",
    ]

    lines.append("* offset search in equalize mode, a trial bit kept on a majority of 1")
    lines.append("let found = 0")
    for bit in range(5, -1, -1):
        lines.append(f"let trial = found + {2 ** bit}")
        lines += clocked_trial("in the offset search", "trial", "0")
        lines.append("if majority eq 1")
        lines.append("  let found = trial")
        lines.append("end")
    lines.append("let transistor_trim_code = found")

    for name, sign, keep, code in (("k+", 1, 1, "min(transistor_trim_code + trial, 63)"),
                                   ("k-", 0, 0, "max(transistor_trim_code - trial, 0)")):
        raised = "INP" if sign else "INN"
        lines.append(f"* {name} with {raised} raised and the centring unit in, a trial bit kept on a majority of {keep}")
        lines += set_mode(0, 0, 1, sign)
        lines += ["let found = 0", "let held_sum = 0", "let held_count = 0"]
        for bit in (8, 4, 2, 1):
            lines.append(f"let trial = found + {bit}")
            lines += clocked_trial(f"in the {name} search", code, "1", reference=True)
            lines.append(f"if majority eq {keep}")
            lines.append("  let found = trial")
            lines.append("end")
        figure = "plus" if sign else "minus"
        polarity = "" if sign else "-"
        lines += [
            f"let transistor_step_{figure} = found",
            f"let vref_{figure}_mv = {polarity}1000 * held_sum / held_count",
        ]
    lines += ["if cycle ne {}".format(SEARCH_CLOCKS - 1),
              '  echo "error: the search ended at clock $&cycle"', "  quit 1", "end"]
    return lines


def bisect_block(name, code, centre, guess, span, halvings, kick=False, check=2):
    """Read-mode threshold by bisection of the input seen before the hold opens.

    Once the first `check` decisions of a span have come out alike, the edge of the span on that
    side is probed. A decision that turns there leaves the threshold in the span, and the halving
    goes on. Otherwise the span is missed, and probes step outward from its edge, each twice as
    far as the last, at most eight, until a decision turns. The bracket found is then halved down
    to the width that the first span would have reached.
    """
    resolution = 2 * float(span) / 2 ** halvings

    def probe_lines(indent):
        lines = [
            "let half = probe / 2",
            "alter vhalf_left dc = $&half",
            "alter vhalf_right dc = $&half",
        ]
        lines += next_clock("probe_read") + clocked_decision(f"at code {code}", "probe_read")
        return [indent + line for line in lines]

    def narrow_lines(indent):
        lines = [
            "if decision eq 1",
            "  let high = min(high, seen)",
            "else",
            "  let low = max(low, seen)",
            "end",
        ]
        if kick:
            lines += [
                "let kick_sum = kick_sum + (after - seen)",
                "let kick_count = kick_count + 1",
            ]
        return [indent + line for line in lines]

    lines = [f"* {name}"]
    lines += to_rising_edge()
    lines += set_code(str(code), str(centre))
    lines += [
        "* one clock at the new code and the first input before the first probe",
        f"let probe = {guess}",
    ]
    lines += probe_lines("")
    lines += [
        f"let low = {guess} - {span}",
        f"let high = {guess} + {span}",
        "let count = 0",
        "let ones = 0",
        "let edge = 0",
        f"while count lt {halvings}",
        "  let probe = (low + high) / 2",
    ]
    lines += probe_lines("  ")
    lines += ["  let ones = ones + decision"]
    lines += narrow_lines("  ")
    lines += [
        "  let count = count + 1",
        f"  if count eq {check} & (ones eq 0 | ones eq {check})",
        "    let edge = 1 - 2 * (ones gt 0)",
        f"    let probe = {guess} + edge * {span}",
    ]
    lines += probe_lines("    ")
    lines += narrow_lines("    ")
    lines += [
        "    if decision eq (edge gt 0)",
        "      let edge = 0",
        "    else",
        f"      let count = {halvings}",
        "    end",
        "  end",
        "end",
        "* a missed span: step outward from its edge until a decision turns, then halve the bracket",
        "if edge ne 0",
        "  let inside = low",
        "  if edge lt 0",
        "    let inside = high",
        "  end",
        f"  let reach = 2 * {span}",
        "  let steps = 0",
        "  while edge ne 0 and steps lt 8",
        "    let probe = inside + edge * reach",
    ]
    lines += probe_lines("    ")
    lines += [
        "    if decision eq (edge gt 0)",
        "      let low = min(inside, seen)",
        "      let high = max(inside, seen)",
        "      let edge = 0",
        "    else",
        "      let inside = seen",
        "      let reach = 2 * reach",
        "    end",
        "    let steps = steps + 1",
        "  end",
        "  let count = 0",
        f"  while high - low gt {resolution:.6g} and count lt 20",
        "    let probe = (low + high) / 2",
    ]
    lines += probe_lines("    ")
    lines += narrow_lines("    ")
    lines += [
        "    let count = count + 1",
        "  end",
        "end",
        "if edge ne 0",
        f'  echo "error: threshold of {name} outside its span"',
        "  quit 1",
        "end",
        f"let {name} = 500 * (low + high)",
        f'echo "{name} = $&{name}"',
    ]
    return lines


def curve_block():
    lines = ["* trim curve in read mode, on the clocks after the search"]
    lines += set_mode(1, 0, 0, 0)
    lines += ["let kick_sum = 0", "let kick_count = 0"]
    # The calibrated code nulls the threshold, so code 32 is guessed 0.8 mV a code from it. The
    # kick is averaged over the decisions at code 32, so its edge check waits for three alike.
    lines += bisect_block("threshold_code32_mv", 32, 0, "(32 - transistor_trim_code) * 0.0008", "0.008", 8,
                          kick=True, check=3)
    # eight steps of 0.55 to 1.05 mV
    lines += bisect_block("threshold_code40_mv", 40, 0, "threshold_code32_mv / 1000 + 0.0064", "0.002", 6)
    lines += bisect_block("threshold_code24_mv", 24, 0, "threshold_code32_mv / 1000 - 0.0064", "0.002", 6)
    for code, near, far in ((48, 40, 32), (16, 24, 32), (56, 48, 40), (8, 16, 24)):
        guess = f"(2 * threshold_code{near}_mv - threshold_code{far}_mv) / 1000"
        lines += bisect_block(f"threshold_code{code}_mv", code, 0, guess, "0.0015", 6)
    lines += bisect_block("threshold_code63_mv", 63, 0,
                          "(threshold_code56_mv + 7 * (threshold_code56_mv - threshold_code48_mv) / 8) / 1000", "0.0015", 6)
    lines += bisect_block("threshold_code0_mv", 0, 0,
                          "(threshold_code8_mv - (threshold_code16_mv - threshold_code8_mv)) / 1000", "0.0015", 6)
    lines += bisect_block("threshold_centre_mv", 32, 1,
                          "(threshold_code32_mv + (threshold_code40_mv - threshold_code24_mv) / 32) / 1000", "0.00025", 4)
    lines += [
        "let centre_step_mv = threshold_centre_mv - threshold_code32_mv",
        'echo "centre_step_mv = $&centre_step_mv"',
        "* the input pair's kick left on the held inputs at code 32",
        "let kick_mv = 1000 * kick_sum / kick_count",
        'echo "kick_mv = $&kick_mv"',
    ]
    return lines


def deck(header, netlist, common_mode, resistance, probe):
    # vectors that outlive an analysis are made before the first one, in the constant plot
    kept = ["logic_high", "half_supply", "dec_high", "dec_low", "fired", "last",
            "slowest_decision", "decisions", "decision", "level_decision", "seen", "after", "level",
            "code_now", "found", "trial", "edge", "ones", "low", "high", "count", "inside", "reach", "steps",
            "probe", "half", "kick_sum", "kick_count", "kick_mv", "centre_step_mv", "threshold_centre_mv",
            "vref_plus_mv", "vref_minus_mv", "transistor_trim_code", "transistor_step_plus",
            "transistor_step_minus", "draw_search_mv", "draw_curve_mv", "slowest_decision_ns",
            "first_edge", "clock_period", "clock_read", "probe_read", "cycle", "stop_time", "edge_time", "left_won", "right_won", "vote", "first", "majority",
            "search_first_disagree", "held_sum", "held_count"]
    kept += [f"threshold_code{code}_mv" for code in GRID]
    # Newton from the initial guess never converges on this circuit and spends its itl1 iterations,
    # about half the time of each operating point, before dynamic gmin stepping finds it, so every
    # op goes straight to gmin stepping.
    control = ["set num_threads=1", "option noopiter"] + [f"let {name} = 0" for name in kept] + [
        "save v(dec) v(inp) v(inn) v(vddd) v(vdda) v(xcomparator.latch_left) v(xcomparator.latch_right)",
        "op",
        "let logic_high = v(vddd)",
        "let half_supply = v(vdda) / 2",
        "let dec_high = 0.9 * v(vdda)",
        "let dec_low = 0.1 * v(vdda)",
        f"let first_edge = {CLOCK_EDGE_NS}n",
        f"let clock_period = {CLOCK_PERIOD_NS}n",
        f"let clock_read = {CLOCK_READ}",
        f"let probe_read = {PROBE_READ}",
        "if logic_high lt 0.5 | half_supply lt 0.25",
        '  echo "error: supplies missing from the operating point"',
        "  quit 1",
        "end",
    ]
    control += search_block()
    control += [
        'echo "transistor_trim_code = $&transistor_trim_code"',
        'echo "transistor_step_plus = $&transistor_step_plus"',
        'echo "transistor_step_minus = $&transistor_step_minus"',
        'echo "search_first_disagree = $&search_first_disagree"',
        'echo "vref_plus_mv = $&vref_plus_mv"',
        'echo "vref_minus_mv = $&vref_minus_mv"',
        f"let draw_search_mv = 1000 * {probe}",
        'echo "draw_search_mv = $&draw_search_mv"',
        "* analysis time of the search",
        "rusage time accept rejected",
    ]
    control += curve_block()
    control += [
        f"let draw_curve_mv = 1000 * {probe}",
        'echo "draw_curve_mv = $&draw_curve_mv"',
        'echo "decisions = $&decisions"',
        "let slowest_decision_ns = 1e9 * slowest_decision",
        'echo "slowest_decision_ns = $&slowest_decision_ns"',
        "rusage time accept rejected",
    ]

    return f"""secmask model bench: trim curve, reference and transistor search of one die
.include {header}
.include {netlist}

.param common_mode={common_mode} source_resistance={resistance}

* supplies
Vanalog vdda 0 {{vdd}}
Vlogic vddd 0 {{vddd}}

* array source, about 8 fF of each 21 to 23 fF output sits in the switch block and comparator
Vcommon common 0 {{common_mode}}
Vhalf_left source_left common 0
Vhalf_right common source_right 0
Rsource_left source_left outl {{source_resistance}}
Rsource_right source_right outr {{source_resistance}}
Csource_left outl 0 15f
Csource_right outr 0 15f

* clock, low from 0.5 ns, through a kit buffer
Vclock clock_source 0 pulse({{vddd}} 0 0.5n 100p 100p 49.9n 100n)
Rclock clock_source clock_in 100
Xdrive_clock clk clock_in vddd 0 sg13g2_buf_1

* controls through kit buffers, set by the control script
Vread read_in 0 0
Vequalize equalize_in 0 0
Vreference reference_in 0 0
Vsign sign_in 0 0
Venable enable_in 0 {{vddd}}
Vtrim0 trim0_in 0 0
Vtrim1 trim1_in 0 0
Vtrim2 trim2_in 0 0
Vtrim3 trim3_in 0 0
Vtrim4 trim4_in 0 0
Vtrim5 trim5_in 0 {{vddd}}
Vcentre centre_in 0 0
Xdrive_read read read_in vddd 0 sg13g2_buf_1
Xdrive_equalize eq equalize_in vddd 0 sg13g2_buf_1
Xdrive_reference ref reference_in vddd 0 sg13g2_buf_1
Xdrive_sign sign sign_in vddd 0 sg13g2_buf_1
Xdrive_enable en enable_in vddd 0 sg13g2_buf_1
Xdrive_trim0 trim0 trim0_in vddd 0 sg13g2_buf_1
Xdrive_trim1 trim1 trim1_in vddd 0 sg13g2_buf_1
Xdrive_trim2 trim2 trim2_in vddd 0 sg13g2_buf_1
Xdrive_trim3 trim3 trim3_in vddd 0 sg13g2_buf_1
Xdrive_trim4 trim4 trim4_in vddd 0 sg13g2_buf_1
Xdrive_trim5 trim5 trim5_in vddd 0 sg13g2_buf_1
Xdrive_centre centre centre_in vddd 0 sg13g2_buf_1

* bench reference, 1 uA into four diode units like those of the bias block
Ireference vdda ibias 1u
Xreference_diode0 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode1 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode2 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreference_diode3 ibias ibias 0 0 sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* devices under test, with the top's wire estimates
Xswitches outl outr inp inn read eq ref sign clk en ibias vdda 0 secmask_switches
Xcomparator inp inn clk en trim0 trim1 trim2 trim3 trim4 trim5 centre dec vdda 0 secmask_comparator
Cwire_outl outl 0 4f
Cwire_outr outr 0 4f
Cwire_inp inp 0 2f
Cwire_inn inn 0 2f
Cload_dec dec 0 2f

.control
{chr(10).join(control)}
.endc

.end
"""


def run(command, log_path, cwd, environment=None, error_path=None):
    """Output of a command; with error_path, its error stream goes to a file of its own.

    ngspice writes a line to its error stream at every paused transient, and one of these landed
    inside a figure line of a shared log, so the figures are read from the output stream alone.
    """
    with open(log_path, "w") as log, open(error_path or os.devnull, "w") as errors:
        result = subprocess.run(command, cwd=cwd, stdout=log, env=environment,
                                stderr=errors if error_path else subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def main():
    try:
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        folder = os.environ["SIGNOFF_DIR"]
        process = os.environ["SIGNOFF_PROCESS"]
        if process not in SOURCES:
            raise BenchError(f"no array source for process {process}")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])

        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            probe = draw_device(handle)

        # one ngspice run: curve, reference and search on one draw
        deck_path = os.path.join(folder, "model.sp")
        with open(deck_path, "w") as handle:
            handle.write(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              SOURCES[process]["common_mode"], SOURCES[process]["resistance"], probe))
        environment = dict(os.environ)
        environment["PDK"] = "ihp-sg13g2"
        if not environment.get("SPICE_USERINIT_DIR"):
            init = os.path.join(environment["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
            shutil.copy(init, os.path.join(folder, ".spiceinit"))
        error_path = os.path.join(folder, "ngspice.err")
        text = run(["ngspice", "-b", deck_path], os.path.join(folder, "ngspice.log"), folder, environment, error_path)
        with open(error_path) as handle:
            errors = handle.read()
        if re.search(r"^\s*error", text + "\n" + errors, re.IGNORECASE | re.MULTILINE):
            raise BenchError("ngspice reported an error, see ngspice.log and ngspice.err")
        figures = read_figures(text.splitlines())
        draw = check_draw(figures)
        slowest = check_decision_time(figures)
        transistor = require(figures, ["transistor_trim_code", "transistor_step_plus", "transistor_step_minus"], "the ngspice log")

        # model with the controller
        parameters_path = os.path.join(folder, "model.params")
        with open(parameters_path, "w") as handle:
            handle.write(model_parameters(figures, vdd, temp))
        program = os.path.join(folder, "model_run.vvp")
        run(["iverilog", "-g2012", "-Wall", "-s", "secmask_model_run", "-o", program,
             os.path.join(ROOT, "tb", "secmask_model_run.sv"), os.path.join(ROOT, "model", "secmask_model.sv"),
             os.path.join(ROOT, "rtl", "secmask_controller.sv")], os.path.join(folder, "iverilog.log"), folder)
        text = run(["vvp", "-n", program, f"+model_params={parameters_path}", f"+model_vdd={vdd}", f"+model_temp={temp}"],
                   os.path.join(folder, "model.log"), folder)
        model_figures = read_figures(text.splitlines())
        model = require(model_figures, ["trim_code", "mask_step_plus", "mask_step_minus"], "the model log")

        results = compare(transistor, model)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:g}")
    for code in sorted(GRID):
        print(f"threshold_code{code}_mv = {figures[f'threshold_code{code}_mv']:.4f}")
    for name in ("centre_step_mv", "vref_plus_mv", "vref_minus_mv", "kick_mv"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"comparator_draw_mv = {draw:.4f}")
    print(f"slowest_decision_ns = {slowest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
