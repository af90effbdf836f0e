#!/usr/bin/env python3
"""Reset test: every output of tether_ctrl known in reset and after it, in Icarus."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtl_sim  # noqa: E402
import spice  # noqa: E402

SOURCES = ("rtl/tether_ctrl.sv", "tb/tether_reset_tb.sv")
SUMMARY = "reset test:"


def main():
    folder = rtl_sim.work_folder(os.environ)
    sources = rtl_sim.sources(SOURCES)

    # Icarus compiles what it only partly supports after a "sorry" line, so that is an error here
    rtl_sim.run_tool(["iverilog", "-g2012", "-o", "reset.vvp", *map(str, sources)], folder,
                     "build.log", refuse=("error", "sorry"))
    text = rtl_sim.run_tool(["vvp", "-n", "reset.vvp"], folder, "run.log", refuse=("ERROR",))

    figures = rtl_sim.summary(text, SUMMARY, ("samples", "outputs_checked", "unknown_outputs"))
    if figures["samples"] < 2:
        raise rtl_sim.ToolError("reset test sampled the outputs %d times" % figures["samples"])
    spice.emit("unknown_outputs", figures["unknown_outputs"])
    spice.emit("outputs_checked", figures["outputs_checked"])


if __name__ == "__main__":
    try:
        main()
    except rtl_sim.ToolError as err:
        print("reset test failed: %s" % err, file=sys.stderr)
        sys.exit(1)
