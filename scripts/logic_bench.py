#!/usr/bin/env python3
"""Controller testbench and reset test in Icarus, printing failures and unknown_outputs."""

import os
import re
import subprocess
import sys

CONTROLLER = "rtl/secmask_controller.sv"
DIE = "tb/secmask_die.sv"
MODEL = "model/secmask_model.sv"

# testbench top, its files and the figure it prints; figures of one name add up
BENCHES = [
    ("secmask_controller_tb", ["tb/secmask_controller_tb.sv", DIE], "failures"),
    ("secmask_model_tb", ["tb/secmask_model_tb.sv", MODEL], "failures"),
    ("secmask_reset_tb", ["tb/secmask_reset_tb.sv", DIE], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_count(text, name):
    values = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no {name} line")
    if len(values) > 1:
        raise BenchError(f"{name} is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} is not a count: {values[0]}")
    return int(values[0])


def compile_bench(top, sources, output):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", output] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{top} does not compile:\n{result.stderr.strip()}")
    if "warning" in result.stderr.lower():
        sys.stderr.write(result.stderr)


def run_bench(top, image, log):
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {result.returncode}, see {log}")
    return result.stdout


def main(argv):
    if len(argv) > 1:
        sys.stderr.write("usage: logic_bench.py\n")
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)
    figures = {}
    try:
        for top, sources, name in BENCHES:
            image = os.path.join(folder, top + ".vvp")
            log = os.path.join(folder, top + ".log")
            compile_bench(top, sources + [CONTROLLER], image)
            text = run_bench(top, image, log)
            count = read_count(text, name)
            if count:
                failed = [line for line in text.splitlines() if line.startswith(("FAIL", "unknown "))]
                sys.stderr.write("\n".join(failed[:20]) + "\n")
            figures[name] = figures.get(name, 0) + count
    except (BenchError, OSError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    for name, count in figures.items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
