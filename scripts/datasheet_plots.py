#!/usr/bin/env python3
"""Datasheet plots from the run folders of signoff sim or signoff run."""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_figures  # noqa: E402
from run_figures import RunError  # noqa: E402

BITS = 16
THRESHOLD = re.compile(r"^threshold_code_?([0-9]+)_mv$")


def array_differences(folder):
    table = run_figures.read_runs(folder, ["difference_mv"])
    return [value for _, figures in table for value in figures["difference_mv"]]


def sigma(values):
    if len(values) < 2:
        raise RunError("a sigma needs at least two values")
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def key_maps(folder, corner="tt", count=2):
    names = []
    for bit in range(BITS):
        names += [f"bit{bit}_difference_mv", f"bit{bit}_key", f"bit{bit}_stable"]
    if not os.path.isdir(folder):
        raise RunError(f"{folder} is not a folder")
    runs = sorted((entry for entry in os.listdir(folder) if entry.startswith(corner + "_sample_")),
                  key=lambda entry: int(entry.rsplit("_", 1)[1]))[:count]
    table = [(run, run_figures.read_run(folder, run, names)) for run in runs]
    if len(table) < count:
        raise RunError(f"{folder} holds {len(table)} key runs, {count} wanted")
    maps = []
    for run, figures in table:
        bits = []
        for bit in range(BITS):
            key = figures[f"bit{bit}_key"][0]
            stable = figures[f"bit{bit}_stable"][0]
            if key not in (0, 1) or stable not in (0, 1):
                raise RunError(f"{run} bit {bit}: key and stable must be 0 or 1")
            bits.append((figures[f"bit{bit}_difference_mv"][0], int(key), int(stable)))
        maps.append((run, bits))
    return maps


def trim_curves(runs):
    """Thresholds against code, one curve per run folder, from lines threshold_code_N_mv = V (or threshold_codeN_mv)."""
    curves = []
    for label, run in runs:
        # a deck's figures go to run.log, a command bench's to command.log
        logs = [os.path.join(run, name) for name in ("run.log", "command.log")]
        logs = [log for log in logs if os.path.isfile(log)]
        if not logs:
            raise RunError(f"{run} has neither run.log nor command.log")
        with open(logs[0], errors="replace") as handle:
            lines = handle.read().splitlines()
        points = []
        for line in lines:
            match = run_figures.LINE.match(line)
            name = match and THRESHOLD.match(match.group(1))
            if name:
                code = name.group(1)
                try:
                    points.append((int(code), float(match.group(2))))
                except ValueError:
                    raise RunError(f"{run}: {match.group(1)} is not a number: {match.group(2)}")
        if len(points) < 2:
            raise RunError(f"{run}: fewer than two thresholds against code")
        curves.append((label, sorted(points)))
    return curves


def plot_array(values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(4.5, 3.0), dpi=100)
    axes.hist(values, bins=12, color="0.35")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("pair difference at the comparator input (mV)")
    axes.set_ylabel("dies")
    axes.set_title(f"array difference, {len(values)} dies, sigma {sigma(values):.1f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_keys(maps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes_list = plot.subplots(1, len(maps), figsize=(3.0 * len(maps), 3.2), dpi=100)
    if len(maps) == 1:
        axes_list = [axes_list]
    for axes, (run, bits) in zip(axes_list, maps):
        grid = [[bits[4 * row + column][0] for column in range(4)] for row in range(4)]
        limit = max(abs(value) for value in sum(grid, [])) or 1.0
        axes.imshow(grid, cmap="coolwarm", vmin=-limit, vmax=limit)
        for bit, (difference, key, stable) in enumerate(bits):
            label = f"{key}" if stable else f"{key}?"
            axes.text(bit % 4, bit // 4, f"{label}\n{difference:.0f}", ha="center", va="center", fontsize=7)
        axes.set_xticks(range(4))
        axes.set_yticks(range(4))
        axes.set_xlabel("column")
        axes.set_ylabel("row")
        axes.set_title(run.replace("_", " "), fontsize=9)
    figure.suptitle("key bit, ? where flagged, and difference in mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def plot_trim(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(4.5, 3.0), dpi=100)
    for label, points in curves:
        axes.plot([code for code, _ in points], [value for _, value in points], marker=".", label=label)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred threshold (mV)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--array", help="array bench folder (spec/array)")
    parser.add_argument("--key", help="key bench folder (spec/key)")
    parser.add_argument("--trim", action="append", default=[], metavar="LABEL=FOLDER",
                        help="one run folder of the model bench with thresholds against code, once per corner")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    if not (arguments.array or arguments.key or arguments.trim):
        parser.error("nothing to plot")
    try:
        if arguments.array:
            values = array_differences(arguments.array)
            plot_array(values, os.path.join(arguments.out, "array_difference.png"))
            print(f"array: {len(values)} dies, sigma {sigma(values):.2f} mV")
        if arguments.key:
            maps = key_maps(arguments.key)
            plot_keys(maps, os.path.join(arguments.out, "key_map.png"))
            print("key: " + ", ".join(run for run, _ in maps))
        if arguments.trim:
            folders = []
            for item in arguments.trim:
                label, separator, folder = item.partition("=")
                if not separator:
                    raise RunError(f"--trim takes LABEL=FOLDER, not {item}")
                folders.append((label, folder))
            curves = trim_curves(folders)
            plot_trim(curves, os.path.join(arguments.out, "trim_curve.png"))
            print("trim: " + ", ".join(label for label, _ in curves))
    except (RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
