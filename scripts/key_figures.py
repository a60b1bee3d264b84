#!/usr/bin/env python3
"""correct_fraction of the key bench, from the per-bit lines and the calibration flag of its log."""

import os
import re
import sys

BITS = 16
WINDOW_MV = 11.0

LINE = re.compile(r"^\s*bit(\d+)_(difference_mv|key|stable)\s*=\s*(\S+)\s*$")
FLAG = re.compile(r"^\s*cal_error\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read_bits(lines):
    values = {}
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        bit, name, text = int(match.group(1)), match.group(2), match.group(3)
        if bit >= BITS:
            raise LogError(f"bit {bit} is out of range")
        try:
            value = float(text)
        except ValueError:
            raise LogError(f"bit{bit}_{name} is not a number: {text}")
        if name != "difference_mv" and value not in (0.0, 1.0):
            raise LogError(f"bit{bit}_{name} is not 0 or 1: {text}")
        if (bit, name) in values:
            raise LogError(f"bit{bit}_{name} is printed twice")
        values[(bit, name)] = value

    bits = []
    for bit in range(BITS):
        missing = [n for n in ("difference_mv", "key", "stable") if (bit, n) not in values]
        if missing:
            raise LogError(f"bit{bit} lacks {', '.join(missing)}")
        bits.append((values[(bit, "difference_mv")], int(values[(bit, "key")]), int(values[(bit, "stable")])))
    return bits


def read_cal_error(lines):
    flags = []
    for line in lines:
        match = FLAG.match(line)
        if not match:
            continue
        try:
            value = float(match.group(1))
        except ValueError:
            raise LogError(f"cal_error is not a number: {match.group(1)}")
        if value not in (0.0, 1.0):
            raise LogError(f"cal_error is not 0 or 1: {match.group(1)}")
        flags.append(int(value))
    if len(flags) != 1:
        raise LogError(f"cal_error is printed {len(flags)} times")
    return flags[0]


def correct_fraction(bits, cal_error=0, window_mv=WINDOW_MV):
    # a die that ends with cal_error has no valid key
    if cal_error:
        return 0.0
    qualified = [(d, k, s) for d, k, s in bits if abs(d) > window_mv]
    if not qualified:
        return None
    correct = sum(1 for d, k, s in qualified if s == 1 and k == (1 if d > 0 else 0))
    return correct / len(qualified)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("key_figures: no log given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "run.log")
    try:
        with open(path) as handle:
            lines = handle.readlines()
        bits = read_bits(lines)
        cal_error = read_cal_error(lines)
    except (OSError, LogError) as error:
        print(f"key_figures: {error}", file=sys.stderr)
        return 1

    fraction = correct_fraction(bits, cal_error)
    qualified = sum(1 for d, _, _ in bits if abs(d) > WINDOW_MV)
    print(f"qualified_bits = {qualified}")
    if fraction is None:
        print("key_figures: no bit exceeds the stable window, so correct_fraction has no value")
        return 0
    print(f"correct_fraction = {fraction:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
