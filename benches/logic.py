#!/usr/bin/env python3
"""Logic bench: tether_ctrl closed around the behavioural loop in Verilator."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl_sim  # noqa: E402
import spice  # noqa: E402

SOURCES = ("rtl/tether_ctrl.sv", "tb/tether_tb.sv")
SUMMARY = "logic bench:"


def main():
    folder = rtl_sim.work_folder(os.environ)
    sources = rtl_sim.sources(SOURCES)

    rtl_sim.run_tool(["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "-j", "1",
                      "--Mdir", "obj", "-o", "tether_tb", "--top-module", "tether_tb",
                      *map(str, sources)], folder, "build.log")
    text = rtl_sim.run_tool([str(folder / "obj" / "tether_tb")], folder, "run.log")
    for line in text.splitlines():
        if line.strip() and not line.startswith("- ") and not line.startswith(SUMMARY):
            print(line)

    figures = rtl_sim.summary(text, SUMMARY, ("checks", "failures"))
    spice.emit("failures", figures["failures"])
    spice.emit("checks", figures["checks"])


if __name__ == "__main__":
    try:
        main()
    except rtl_sim.ToolError as err:
        print("logic bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
