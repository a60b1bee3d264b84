#!/usr/bin/env python3
"""Reliability bench: the model over dies, enrolled at 1.20 V 27 C and reread over supply and temperature."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

DIES = 1000
FIRST_SEED = 1
SUPPLIES_MV = (1080, 1200, 1320)
TEMPERATURES_C = (0, 27, 70)

# Zambrano et al., "A Physical Unclonable Function Based on a Differential Subthreshold PMOS Array
# with 9.73 x 10^-4 Stabilized BER and 1.3 pJ/bit in 65 nm", Table 2 and Section 3.2: BER across
# 0.8 to 1.3 V and 0 to 75 C after a 14 mV masking window and spatial majority voting of three,
# with 19 % of the bits discarded.
PAPER_STABILISED_BER = 9.73e-4
PAPER_MASKED_FRACTION = 0.19

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def point_names():
    names = []
    for supply in SUPPLIES_MV:
        for temperature in TEMPERATURES_C:
            names.append(f"ber_{supply}mv_{temperature}c")
            names.append(f"window14_ber_{supply}mv_{temperature}c")
    return names


REQUIRED = ["dies", "bit_errors", "bit_reads", "ber", "native_ber", "masked_fraction", "ones_fraction",
            "inter_die_hd", "cal_error_fraction", "window14_bit_errors", "window14_ber",
            "window14_masked_fraction"] + point_names()


def read_figures(lines):
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text}")
        if math.isnan(value) or math.isinf(value):
            raise BenchError(f"{name} is {text}")
        if name in figures:
            raise BenchError(f"{name} is printed twice")
        figures[name] = value
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise BenchError(f"the simulation log lacks {', '.join(missing)}")
    return figures


def check(figures, dies=DIES):
    """Counts and fractions that the records must obey."""
    if figures["dies"] != dies:
        raise BenchError(f"{figures['dies']:g} dies simulated, {dies} asked")
    if figures["bit_reads"] <= 0:
        raise BenchError("no unflagged bit was reread")
    if figures["bit_errors"] > figures["bit_reads"]:
        raise BenchError("more bit errors than reads")
    ber = figures["bit_errors"] / figures["bit_reads"]
    if abs(ber - figures["ber"]) > 1e-6 * max(ber, 1e-6):
        raise BenchError(f"ber {figures['ber']:g} is not bit_errors over bit_reads ({ber:g})")
    for name in ("ber", "native_ber", "masked_fraction", "ones_fraction", "inter_die_hd", "cal_error_fraction",
                 "window14_ber", "window14_masked_fraction") + tuple(point_names()):
        if not 0.0 <= figures[name] <= 1.0:
            raise BenchError(f"{name} = {figures[name]:g} is not a fraction")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("reliability_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    program = os.path.join(folder, "reliability.vvp")
    log_path = os.path.join(folder, "reliability.log")
    try:
        with open(os.path.join(folder, "iverilog.log"), "w") as log:
            result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "secmask_reliability", "-o", program,
                                     os.path.join(ROOT, "tb", "secmask_reliability.sv"),
                                     os.path.join(ROOT, "model", "secmask_model.sv"),
                                     os.path.join(ROOT, "rtl", "secmask_controller.sv")],
                                    stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"iverilog exited with {result.returncode}, see {folder}/iverilog.log")
        with open(log_path, "w") as log:
            result = subprocess.run(["vvp", "-n", program, f"+dies={DIES}", f"+first_seed={FIRST_SEED}"],
                                    stdout=log, stderr=subprocess.STDOUT)
        with open(log_path) as log:
            lines = log.read().splitlines()
        if result.returncode != 0:
            raise BenchError(f"vvp exited with {result.returncode}, see {log_path}")
        figures = read_figures(lines)
        check(figures)
    except (BenchError, OSError) as error:
        print(f"reliability_bench: {error}", file=sys.stderr)
        return 1

    print(f"# model over {DIES} dies (seeds {FIRST_SEED} to {FIRST_SEED + DIES - 1}), enrolled at 1.20 V 27 C,"
          " each reread with its own calibration")
    for name in REQUIRED:
        print(f"{name} = {figures[name]:.6g}")
    print("paper_stabilised_ber = %.3g" % PAPER_STABILISED_BER)
    print("paper_masked_fraction = %.2f" % PAPER_MASKED_FRACTION)
    return 0


if __name__ == "__main__":
    sys.exit(main())
