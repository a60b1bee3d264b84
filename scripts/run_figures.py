#!/usr/bin/env python3
"""Markdown table of named figures from the run logs of one signoff sim folder."""

import math
import os
import re
import sys

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^[a-z0-9_][a-z0-9_.=-]*$")


class RunError(Exception):
    pass


def read_figures(lines, names):
    found = {name: [] for name in names}
    for line in lines:
        match = LINE.match(line)
        if not match or match.group(1) not in found:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RunError(f"{match.group(1)} is not a number: {match.group(2)}")
        if not math.isfinite(value):
            raise RunError(f"{match.group(1)} is not finite: {match.group(2)}")
        found[match.group(1)].append(value)
    missing = [name for name in names if not found[name]]
    if missing:
        raise RunError(f"no value for {', '.join(missing)}")
    return found


def read_runs(folder, names):
    if not os.path.isdir(folder):
        raise RunError(f"{folder} is not a folder")
    runs = sorted(entry for entry in os.listdir(folder) if RUN.match(entry))
    if not runs:
        raise RunError(f"{folder} holds no runs")
    return [(run, read_run(folder, run, names)) for run in runs]


def read_run(folder, run, names):
    log = os.path.join(folder, run, "run.log")
    if not os.path.isfile(log):
        raise RunError(f"{run} has no run.log")
    with open(log, errors="replace") as handle:
        text = handle.read()
    if re.search(r"^error:|timestep too small", text, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{run} stopped with an error")
    return read_figures(text.splitlines(), names)


def span(values):
    return min(values), max(values)


def markdown(table, names):
    rows = ["| Run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for run, figures in table:
        cells = [", ".join(f"{value:.4g}" for value in figures[name]) for name in names]
        rows.append(f"| {run} | " + " | ".join(cells) + " |")
    cells = []
    for name in names:
        least, greatest = span([value for _, figures in table for value in figures[name]])
        cells.append(f"{least:.4g} to {greatest:.4g}")
    rows.append("| range | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv):
    if len(argv) < 3:
        print("usage: run_figures.py FOLDER FIGURE [FIGURE ...]", file=sys.stderr)
        return 2
    try:
        table = read_runs(argv[1], argv[2:])
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(markdown(table, argv[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
