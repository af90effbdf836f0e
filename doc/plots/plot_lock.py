#!/usr/bin/env python3
"""Phase-step PNG from the loop_result.json that benches/whole_loop.py leaves in its run folder."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = {"s_run": "settling run (fitted ring and divider)", "d_run": "direct run (transistors)"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("result", type=Path, help="loop_result.json of one loop bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.result.is_file():
        sys.exit("no loop result at %s" % args.result)
    result = json.loads(args.result.read_text())
    found = [key for key in RUNS if key in result]
    if not found:
        sys.exit("%s holds neither a settling run nor a direct run" % args.result)
    run = result[found[0]]
    offsets = np.asarray(run["offsets_ps"], dtype=float)
    step = int(run["step_at"])
    if offsets.size < step + 20:
        sys.exit("%s holds %d phase samples, fewer than a lock window after the step"
                 % (args.result, offsets.size))

    error = offsets - offsets[-20:].mean()
    time_ns = (np.arange(offsets.size) - step) * 4.0
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.plot(time_ns, error, marker=".", linewidth=1, label=RUNS[found[0]])
    axis.axhspan(-2, 2, color="0.9", zorder=0)
    axis.axvline(run["settle_ns"], color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from the 15 ps reference step (ns)")
    axis.set_ylabel("sampled phase error (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
