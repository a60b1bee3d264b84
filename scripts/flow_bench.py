#!/usr/bin/env python3
"""The controller through the kit's stock OpenROAD flow, then slack, route violations and area."""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
DESIGN = "secmask_controller"
CORNERS = ("slow", "fast")

# The platform's tracks miss the cells' grid, which slowed both routers about threefold.
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# timing of the routed block at each corner, on the flow's own extraction
REPORT = """\
define_corners {corners}
{liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_1_fill.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
foreach corner {{{corners}}} {{
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
}}
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]
set cells 0.0
foreach instance [$block getInsts] {{
  set master [$instance getMaster]
  if {{[$master getType] eq "CORE_SPACER" || [string match "sg13g2_fill*" [$master getName]]}} continue
  set cells [expr {{$cells + double([$master getWidth]) * [$master getHeight] / $unit / $unit}}]
}}
set die [$block getDieArea]
puts "area cells $cells"
puts "area die [expr {{double([$die dx]) * [$die dy] / $unit / $unit}}]"
"""

SLACK = re.compile(r"^slack (\w+) (setup|hold) (\S+)$")
AREA = re.compile(r"^area (cells|die) (\S+)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$")


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text}")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is not a usable value: {text}")
    return value


def read_report(lines, corners=CORNERS):
    slack = {}
    area = {}
    for line in lines:
        line = line.strip()
        match = SLACK.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in slack:
                raise FlowError(f"{key[1]} slack at {key[0]} is printed twice")
            slack[key] = number(match.group(3), f"{key[1]} slack at {key[0]}")
            continue
        match = AREA.match(line)
        if match:
            area[match.group(1)] = number(match.group(2), f"{match.group(1)} area")
    missing = [f"{kind} at {corner}" for corner in corners for kind in ("setup", "hold")
               if (corner, kind) not in slack]
    missing += [f"{name} area" for name in ("cells", "die") if name not in area]
    if missing:
        raise FlowError("no " + ", ".join(missing))
    if area["cells"] <= 0 or area["die"] < area["cells"]:
        raise FlowError(f"cell area {area['cells']} against a die of {area['die']}")
    figures = {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in corners),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in corners),
    }
    for corner in corners:
        figures[f"setup_slack_{corner}_ns"] = slack[(corner, "setup")]
        figures[f"hold_slack_{corner}_ns"] = slack[(corner, "hold")]
    figures["controller_area_um2"] = area["cells"]
    figures["controller_die_area_um2"] = area["die"]
    return figures


def read_violations(lines):
    counts = []
    for line in lines:
        match = VIOLATIONS.search(line.strip())
        if match:
            if not re.fullmatch(r"\d+", match.group(1)):
                raise FlowError(f"violation count is not a count: {match.group(1)}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed router printed no violation count")
    return counts[-1]


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        with open(log, errors="replace") as handle:
            tail = handle.readlines()[-30:]
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}:\n" + "".join(tail))


def main(argv):
    if len(argv) > 1:
        sys.stderr.write("usage: flow_bench.py\n")
        return 2
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
        shutil.rmtree(WORK, ignore_errors=True)
        os.makedirs(WORK)
        tracks = os.path.join(WORK, "make_tracks.tcl")
        fastroute = os.path.join(WORK, "fastroute.tcl")
        with open(tracks, "w") as handle:
            handle.write(TRACKS)
        with open(fastroute, "w") as handle:
            handle.write(FASTROUTE)

        logs = os.path.join(WORK, "logs", "ihp-sg13g2", DESIGN, "base")
        results = os.path.join(WORK, "results", "ihp-sg13g2", DESIGN, "base")
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
             f"MAKE_TRACKS={tracks}", f"FASTROUTE_TCL={fastroute}", os.path.join(logs, "6_report.log")],
            os.path.join(WORK, "flow.log"))

        platform = os.path.join(flow_home, "platforms", "ihp-sg13g2", "lib")
        liberty = "\n".join([
            f"read_liberty -corner slow {platform}/sg13g2_stdcell_slow_1p08V_125C.lib",
            f"read_liberty -corner fast {platform}/sg13g2_stdcell_fast_1p32V_m40C.lib",
        ])
        script = os.path.join(WORK, "report.tcl")
        with open(script, "w") as handle:
            handle.write(REPORT.format(corners=" ".join(CORNERS), liberty=liberty, results=results))
        report_log = os.path.join(WORK, "report.log")
        run(["openroad", "-exit", "-no_init", "-threads", "1", script], report_log)

        with open(report_log, errors="replace") as handle:
            figures = read_report(handle)
        with open(os.path.join(logs, "5_2_route.log"), errors="replace") as handle:
            figures["route_violations"] = read_violations(handle)
    except (FlowError, OSError) as error:
        sys.stderr.write(f"error: {error}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
