#!/usr/bin/env python3
"""Flow bench: timing, routing and constraints of the routed control logic."""

import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl_sim  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
RESULTS = Path("results/asap7/tether_ctrl/base")
LOGS = Path("logs/asap7/tether_ctrl/base")
ROUTE_REPORT = LOGS / "5_2_route.json"
DRC_KEY = "detailedroute__route__drc_errors"

# what flow/run.sh hashes into inputs.sha256 once the flow has finished
INPUTS = ("rtl/tether_ctrl.sv", "flow/config.mk", "flow/tether_ctrl.sdc", "flow/post_cts.tcl",
          "flow/run.sh")
DIGEST = "inputs.sha256"

CORNERS = ("slow", "fast")
TIMING_PREFIX = "tether-timing"
TIMING_COUNTS = ("endpoints", "dangling_outputs", "tied_endpoints", "unconstrained", "cells")
TIMING_TIMEOUT = 900

CPU_LINE = re.compile(r"CPU time: user ([0-9.]+) sys ([0-9.]+)")


class FlowError(RuntimeError):
    pass


def digest(root, names=INPUTS):
    """The flow's inputs as sha256sum writes them, one 'hash  path' line each."""
    lines = []
    for name in names:
        path = Path(root) / name
        if not path.is_file():
            raise FlowError("missing flow input %s" % name)
        lines.append("%s  %s" % (hashlib.sha256(path.read_bytes()).hexdigest(), name))
    return "\n".join(lines) + "\n"


def check_current(work, root=ROOT):
    """The routed logic must come from the sources as they stand."""
    stamp = Path(work) / DIGEST
    if not stamp.is_file():
        raise FlowError("%s has no finished flow (no %s): run make flow-build" % (work, DIGEST))
    if stamp.read_text() != digest(root):
        raise FlowError("the routed logic in %s is older than its sources: run make flow-build" % work)


def parse_timing(text):
    """Figures from the tether-timing lines that flow/timing.tcl prints."""
    figures = {"setup_ns": {}, "hold_ns": {}, "tied": [], "unconstrained_pin": []}
    for line in text.splitlines():
        if not line.startswith(TIMING_PREFIX + " "):
            continue
        words = line.split()[1:]
        key = words[0] if words else ""
        try:
            if key in ("setup_ns", "hold_ns") and len(words) == 3 and words[1] in CORNERS:
                if words[1] in figures[key]:
                    raise FlowError("two %s lines for %s" % (key, words[1]))
                figures[key][words[1]] = float(words[2])
            elif key in ("tied", "unconstrained_pin") and len(words) == 2:
                figures[key].append(words[1])
            elif key in TIMING_COUNTS + ("derate_pct", "cell_area_um2") and len(words) == 2:
                if key in figures:
                    raise FlowError("two %s lines" % key)
                figures[key] = int(words[1]) if key in TIMING_COUNTS else float(words[1])
            else:
                raise FlowError("unparsed timing line: %s" % line)
        except ValueError:
            raise FlowError("unparsed timing line: %s" % line) from None

    for key in ("setup_ns", "hold_ns"):
        missing = [corner for corner in CORNERS if corner not in figures[key]]
        if missing:
            raise FlowError("no %s at %s" % (key, ", ".join(missing)))
    missing = [key for key in TIMING_COUNTS + ("derate_pct", "cell_area_um2") if key not in figures]
    if missing:
        raise FlowError("timing printed no %s" % ", ".join(missing))
    if figures["unconstrained"] != len(figures["unconstrained_pin"]):
        raise FlowError("timing counted %d unconstrained endpoints but named %d"
                        % (figures["unconstrained"], len(figures["unconstrained_pin"])))
    if figures["tied_endpoints"] != len(figures["tied"]):
        raise FlowError("timing counted %d tied endpoints but named %d"
                        % (figures["tied_endpoints"], len(figures["tied"])))
    return figures


def worst(by_corner):
    """The smallest slack and the corner it comes from."""
    corner = min(sorted(by_corner), key=lambda name: by_corner[name])
    return by_corner[corner], corner


def route_violations(text):
    """Detailed-route violations from the flow's route metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError("route metrics are not JSON: %s" % err) from None
    if DRC_KEY not in metrics:
        raise FlowError("route metrics have no %s" % DRC_KEY)
    value = metrics[DRC_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError("%s is %r, not a count" % (DRC_KEY, value))
    return value


def flow_cpu_seconds(logs):
    """User and system CPU summed over the flow's step logs; a log without its line fails."""
    paths = sorted(Path(logs).glob("*.log"))
    if not paths:
        raise FlowError("no step logs in %s" % logs)
    total = 0.0
    for path in paths:
        found = CPU_LINE.findall(path.read_text(errors="replace"))
        if len(found) != 1:
            raise FlowError("%s has %d CPU lines, not one" % (path.name, len(found)))
        total += float(found[0][0]) + float(found[0][1])
    return total


def flow_variable(name):
    """One variable of the flow's configuration, as the flow's own make sees it."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    command = ["make", "-s", "-C", home, "DESIGN_CONFIG=%s" % (ROOT / "flow" / "config.mk"),
               "print-%s" % name]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = result.stdout
    match = re.search(r"^%s: (.*)$" % re.escape(name), text, re.M)
    if result.returncode != 0 or not match or not match.group(1).split():
        raise FlowError("the flow gives no %s" % name)
    return match.group(1).strip()


def main():
    folder = rtl_sim.work_folder(os.environ)
    work = WORK
    check_current(work)
    results = work / RESULTS
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError("missing %s" % (results / name))

    env = dict(os.environ, FLOW_RESULTS=str(results), TETHER_SDC=str(ROOT / "flow" / "tether_ctrl.sdc"),
               SLOW_LIBS=flow_variable("SLOW_LIB_FILES"), FAST_LIBS=flow_variable("FAST_LIB_FILES"))
    text = rtl_sim.run_tool(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "timing.tcl")],
                            folder, "timing.log", refuse=("[ERROR",), env=env, timeout=TIMING_TIMEOUT)
    timing = parse_timing(text)
    if not (work / ROUTE_REPORT).is_file():
        raise FlowError("missing %s" % (work / ROUTE_REPORT))
    violations = route_violations((work / ROUTE_REPORT).read_text())

    setup, setup_corner = worst(timing["setup_ns"])
    hold, hold_corner = worst(timing["hold_ns"])
    for name in timing["unconstrained_pin"]:
        print("unconstrained endpoint: %s" % name)
    print("worst setup at %s, worst hold at %s" % (setup_corner, hold_corner))
    spice.emit("setup_slack_ns", setup)
    spice.emit("hold_slack_ns", hold)
    for corner in CORNERS:
        spice.emit("setup_slack_%s_ns" % corner, timing["setup_ns"][corner])
        spice.emit("hold_slack_%s_ns" % corner, timing["hold_ns"][corner])
    spice.emit("derate_pct", timing["derate_pct"])
    spice.emit("route_violations", violations)
    spice.emit("unconstrained_endpoints", timing["unconstrained"])
    spice.emit("endpoints", timing["endpoints"])
    spice.emit("tied_endpoints", timing["tied_endpoints"])
    spice.emit("cells", timing["cells"])
    spice.emit("cell_area_um2", timing["cell_area_um2"])
    spice.emit("flow_cpu_min", flow_cpu_seconds(work / LOGS) / 60)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (FlowError, rtl_sim.ToolError, spice.SimError, OSError) as err:
        print("flow bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
