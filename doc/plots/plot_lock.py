#!/usr/bin/env python3
"""Lock transient PNG from the loop_result.json that benches/whole_loop.py leaves in its run folder."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("result", type=Path, help="loop_result.json of one loop run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.result.is_file():
        sys.exit("no loop result at %s" % args.result)
    result = json.loads(args.result.read_text())
    offsets = np.asarray(result["offsets_ps"], dtype=float)
    if offsets.size < 20:
        sys.exit("%s holds %d phase samples, fewer than a lock window" % (args.result, offsets.size))

    error = offsets - offsets[-20:].mean()
    cycles = np.arange(offsets.size)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axis.plot(cycles * 4.0, error, marker=".", linewidth=1)
    axis.axhspan(-10, 10, color="0.9", zorder=0)
    axis.set_xlabel("time from the first reference edge (ns)")
    axis.set_ylabel("sampled phase error (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
