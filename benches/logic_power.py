#!/usr/bin/env python3
"""Standby power of the routed control logic: its gate-level activity in Icarus, its power in openroad."""

import argparse
import gzip
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402
import rtl_sim  # noqa: E402
from rtl_sim import ToolError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WORK = flow.WORK
RESULTS = flow.RESULTS
SDC = ROOT / "flow/tether_ctrl.sdc"
POWER_TCL = ROOT / "flow/power.tcl"
TESTBENCH = "tb/tether_standby_tb.sv"

# The asap7 libraries sit at their own nominal supply and temperature (tt 0.7 V 25 C, ss 0.63 V
# 100 C, ff 0.77 V 0 C), which match the project's corners only at tt. We print them beside the
# figure rather than scale the power to the corner's supply.
LIBRARIES = {"tt": "TC_NLDM_LIB_FILES", "ss": "SLOW_LIB_FILES", "ff": "FAST_LIB_FILES"}

# the kit's cell models and the flow's empty modules of its physical-only cells; dff.v is left
# out, as it defines some of the same flip-flops again
CELL_MODELS = ("asap7sc7p5t_AO_RVT_TT_201020.v", "asap7sc7p5t_INVBUF_RVT_TT_201020.v",
               "asap7sc7p5t_OA_RVT_TT_201020.v", "asap7sc7p5t_SEQ_RVT_TT_220101.v",
               "asap7sc7p5t_SIMPLE_RVT_TT_201020.v", "empty.v")

# Icarus does not support ifnone on an edge-sensitive path, which the kit's flip-flop models use
# in their specify blocks. We simulate without specify, so only that message is let through.
KNOWN_SORRY = "ifnone with an edge-sensitive path is not supported"

SCOPE = ("tether_standby_tb", "dut")
SUMMARY = "standby tb:"
CYCLES = 1024
REFB_PERIOD = 4e-9
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
PARTS = ("internal", "switching", "leakage", "total")

# each tool run takes seconds
TIMEOUT = 300


@dataclass
class LogicPower:
    corner: str
    total: float
    internal: float
    switching: float
    leakage: float
    groups: dict
    library_voltage: float
    library_temperature: float
    annotated_pins: int


# power report

def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ToolError("%s is not a number: %r" % (what, text)) from None
    if not math.isfinite(value) or value < 0:
        raise ToolError("%s is not a finite power: %r" % (what, text))
    return value


def _section(text, name):
    """The lines between the marker 'tether-power NAME' and the next marker."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == "tether-power " + name]
    if len(starts) != 1:
        raise ToolError("%d '%s' sections in the power run" % (len(starts), name))
    body = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("tether-power "):
            return body
        body.append(line)
    raise ToolError("the '%s' section of the power run is not closed" % name)


def parse_power_report(text):
    """Power of each group and the total from report_power, {group: {part: watts}}."""
    lines = _section(text, "report")
    if not any(re.search(r"Power \(Watts\)", line) for line in lines):
        raise ToolError("the power report does not give watts")
    rows = {}
    for line in lines:
        words = line.split()
        if not words or words[0] not in GROUPS + ("Total",):
            continue
        if words[0] in rows:
            raise ToolError("%s given twice in the power report" % words[0])
        if len(words) != 6 or not words[5].endswith("%"):
            raise ToolError("garbled power report row: %s" % line.strip())
        rows[words[0]] = {part: _number(value, "%s %s" % (words[0], part))
                          for part, value in zip(PARTS, words[1:5])}
    missing = [group for group in GROUPS + ("Total",) if group not in rows]
    if missing:
        raise ToolError("power report lacks %s" % ", ".join(missing))

    # Each row must add up, and the groups must add up to the total, within the printed digits.
    for group, row in rows.items():
        parts = row["internal"] + row["switching"] + row["leakage"]
        if not math.isclose(parts, row["total"], rel_tol=1e-4, abs_tol=1e-15):
            raise ToolError("%s: internal, switching and leakage add to %g W, not %g W"
                            % (group, parts, row["total"]))
    for part in PARTS:
        summed = sum(rows[group][part] for group in GROUPS)
        if not math.isclose(summed, rows["Total"][part], rel_tol=1e-4, abs_tol=1e-15):
            raise ToolError("the groups' %s power adds to %g W, not the total %g W"
                            % (part, summed, rows["Total"][part]))
    if rows["Total"]["total"] <= 0:
        raise ToolError("the power report gives no power")
    return rows


def parse_annotation(text):
    """Pins annotated from the VCD; every pin of the netlist must be."""
    counts = {}
    for line in _section(text, "annotation"):
        words = line.split()
        if len(words) == 2 and re.fullmatch(r"\d+", words[1]):
            counts[words[0]] = int(words[1])
    if "unannotated" not in counts:
        raise ToolError("the activity annotation gives no unannotated count")

    # openroad leaves the vcd row out when nothing matched the scope, and then falls back on
    # default activities without an error
    if counts.get("vcd", 0) == 0:
        raise ToolError("no pin was annotated from the VCD: a wrong scope or an empty dump")
    if counts["unannotated"] != 0:
        raise ToolError("%d pins have no activity from the VCD" % counts["unannotated"])
    return counts["vcd"]


# VCD

def read_vcd_window(path, scope, names):
    """Start and end (s) of a VCD, and the value changes of the named nets in scope.

    Each net gives its dumped value and the (time, value) changes after it.
    """
    path = Path(path)
    if not path.is_file():
        raise ToolError("no VCD %s" % path)
    unit, ids, stack, signals = None, {}, [], {}
    start = end = None
    time = None
    dumping = False
    with open(path) as stream:
        statement = []
        for line in stream:
            if not dumping:
                statement += line.split()
                if not statement or (statement[-1] != "$end" and not statement[0].startswith("#")):
                    continue
                words, statement = statement, []
                if words[0] == "$timescale":
                    unit = _time_unit(" ".join(words[1:-1]))
                elif words[0] == "$scope":
                    stack.append(words[2])
                elif words[0] == "$upscope":
                    stack.pop()
                elif words[0] == "$var" and tuple(stack) == tuple(scope) and words[4] in names:
                    if words[3] in ids:
                        raise ToolError("VCD: %s and %s share one code" % (ids[words[3]], words[4]))
                    ids[words[3]] = words[4]
                elif words[0].startswith("#"):
                    start = time = int(words[0][1:])
                    dumping = True
                continue
            word = line.strip()
            if not word:
                continue
            if word.startswith("#"):
                time = int(word[1:])
                end = time
            elif word[0] in "01xzXZ" and word[1:] in ids:
                name = ids[word[1:]]
                if name not in signals:
                    signals[name] = {"first": word[0].lower(), "changes": []}
                elif time == start:
                    signals[name]["first"] = word[0].lower()
                else:
                    signals[name]["changes"].append((time, word[0].lower()))
    if unit is None:
        raise ToolError("VCD %s has no timescale" % path)
    if start is None or end is None or end <= start:
        raise ToolError("VCD %s holds no time after its first dump" % path)
    missing = sorted(set(names) - set(signals))
    if missing:
        raise ToolError("VCD %s lacks %s in %s" % (path, ", ".join(missing), ".".join(scope)))
    return start * unit, end * unit, signals


def _time_unit(text):
    match = re.fullmatch(r"\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*", text)
    if not match:
        raise ToolError("VCD timescale not understood: %r" % text)
    scale = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    return int(match.group(1)) * scale[match.group(2)]


STANDBY_LEVELS = (("hold", "1"), ("run", "0"), ("div", "0"))


def check_standby_window(start, end, signals, cycles, period, levels=STANDBY_LEVELS):
    """Fail unless the dump spans the cycles of refb in standby, each net of levels held at its level."""
    if not math.isclose(end - start, cycles * period, rel_tol=0, abs_tol=1e-12):
        raise ToolError("VCD spans %.6g s, not %d refb cycles" % (end - start, cycles))
    refb = signals["refb"]
    rising = sum(1 for _, value in refb["changes"] if value == "1")
    if rising != cycles or len(refb["changes"]) != 2 * cycles:
        raise ToolError("refb rose %d times and changed %d times in the VCD, not %d and %d"
                        % (rising, len(refb["changes"]), cycles, 2 * cycles))
    for name, level in levels:
        if name not in signals:
            raise ToolError("VCD lacks %s" % name)
        values = {signals[name]["first"]} | {value for _, value in signals[name]["changes"]}
        if values != {level}:
            raise ToolError("%s is not held at %s over the VCD: the logic is not in standby"
                            % (name, level))


# Liberty

NOMINAL = re.compile(r"\s*nom_(voltage|temperature)\s*:\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*;")


def library_conditions(paths):
    """Nominal voltage and temperature that every Liberty file of a corner states."""
    if not paths:
        raise ToolError("no Liberty files")
    found = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ToolError("missing Liberty %s" % path)
        opener = gzip.open if path.suffix == ".gz" else open
        values = {}
        with opener(path, "rt") as stream:
            for line in stream:
                match = NOMINAL.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
                if len(values) == 2 or line.lstrip().startswith("cell"):
                    break
        if len(values) != 2:
            raise ToolError("%s states no nominal voltage and temperature" % path.name)
        found.add((values["voltage"], values["temperature"]))
    if len(found) != 1:
        raise ToolError("the Liberty files disagree on voltage and temperature: %s" % sorted(found))
    return found.pop()


def corner_libraries(corner):
    if corner not in LIBRARIES:
        raise ToolError("no Liberty corner for %r; the corners are %s"
                        % (corner, ", ".join(LIBRARIES)))
    return flow.flow_variable(LIBRARIES[corner]).split()


# runs

def routed_results(work):
    results = Path(work) / RESULTS
    missing = [name for name in ("6_final.v", "6_final.odb", "6_final.spef")
               if not (results / name).is_file()]
    if missing:
        raise ToolError("no routed logic in %s: missing %s" % (results, ", ".join(missing)))
    return results


def simulate(results, folder, flow_home):
    """Gate-level run of the routed netlist into standby; the VCD of its standby cycles."""
    models = Path(flow_home) / "platforms/asap7/verilog/stdcell"
    cells = [models / name for name in CELL_MODELS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise ToolError("missing cell models %s" % ", ".join(missing))
    testbench, = rtl_sim.sources([TESTBENCH])
    vcd = folder / "standby.vcd"
    if vcd.exists():
        vcd.unlink()

    text = rtl_sim.run_tool(["iverilog", "-g2012", "-o", "standby.vvp", str(testbench),
                             str(results / "6_final.v"), *map(str, cells)],
                            folder, "standby_build.log", refuse=("error",), timeout=TIMEOUT)
    sorry = [line.strip() for line in text.splitlines()
             if "sorry" in line and KNOWN_SORRY not in line]
    if sorry:
        raise ToolError("iverilog: %s" % "; ".join(sorry[:3]))
    text = rtl_sim.run_tool(["vvp", "-n", "standby.vvp"], folder, "standby_run.log",
                            refuse=("ERROR", "FAIL"), timeout=TIMEOUT)

    figures = rtl_sim.summary(text, SUMMARY, ("cycles", "checks", "failures"))
    if figures["failures"]:
        raise ToolError("standby testbench: %d of %d checks failed"
                        % (figures["failures"], figures["checks"]))
    if figures["cycles"] != CYCLES:
        raise ToolError("standby testbench dumped %d cycles, not %d" % (figures["cycles"], CYCLES))
    start, end, signals = read_vcd_window(vcd, SCOPE, ("refb", "hold", "run", "div"))
    check_standby_window(start, end, signals, CYCLES, REFB_PERIOD)
    return vcd


def power_run(results, libraries, vcd, folder):
    env = dict(os.environ, FLOW_RESULTS=str(results), POWER_LIBS=" ".join(libraries),
               TETHER_SDC=str(SDC), POWER_VCD=str(vcd), POWER_SCOPE="/".join(SCOPE))
    # STA-1452 is a VCD clock period unlike the SDC's
    return rtl_sim.run_tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(POWER_TCL)], folder, "standby_power.log",
                            refuse=("[ERROR", "STA-1452"), env=env, timeout=TIMEOUT)


def standby_power(corner, folder, work=WORK):
    """The routed logic's standby power at a corner (tt, ss or ff), run in folder."""
    results = routed_results(work)
    libraries = corner_libraries(corner)
    voltage, temperature = library_conditions(libraries)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    vcd = simulate(results, folder, os.environ["FLOW_HOME"])
    text = power_run(results, libraries, vcd, folder)
    pins = parse_annotation(text)
    rows = parse_power_report(text)
    total = rows["Total"]
    return LogicPower(corner=corner, total=total["total"], internal=total["internal"],
                      switching=total["switching"], leakage=total["leakage"],
                      groups={group: rows[group]["total"] for group in GROUPS},
                      library_voltage=voltage, library_temperature=temperature,
                      annotated_pins=pins)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(WORK), help="the flow's work folder")
    parser.add_argument("--corner", default="tt", choices=sorted(LIBRARIES))
    parser.add_argument("--folder", required=True, help="folder to run in")
    args = parser.parse_args()
    power = standby_power(args.corner, args.folder, args.work)
    print("logic standby power at %s (Liberty at %.3g V, %.3g C): %.4g uW"
          % (power.corner, power.library_voltage, power.library_temperature, power.total * 1e6))
    print("  internal %.4g uW, switching %.4g uW, leakage %.4g uW"
          % (power.internal * 1e6, power.switching * 1e6, power.leakage * 1e6))
    print("  " + ", ".join("%s %.4g uW" % (group.lower(), value * 1e6)
                           for group, value in power.groups.items()))
    print("  %d pins annotated from the VCD" % power.annotated_pins)


if __name__ == "__main__":
    try:
        main()
    except (ToolError, flow.FlowError) as err:
        print("logic power failed: %s" % err, file=sys.stderr)
        sys.exit(1)
