#!/usr/bin/env python3
"""Edge-residual PNG from the spur_edges.csv that benches/spur.py leaves in its run folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RING_PER_CYCLE = 16


def read_edges(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"edge", "time_s", "residual_s"}:
        sys.exit("%s is not an edge table of the spur bench" % path)
    return np.array([float(row["time_s"]) for row in rows]), np.array([float(row["residual_s"]) for row in rows])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("edges", type=Path, help="spur_edges.csv of one spur bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.edges.is_file():
        sys.exit("no edge table at %s" % args.edges)
    times, residual = read_edges(args.edges)

    # the closing edge carries no residual of its own
    times, residual = times[:-1], residual[:-1]
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.plot((times - times[0]) * 1e9, residual * 1e12, "o-", markersize=3)
    for k in range(0, times.size + 1, RING_PER_CYCLE):
        axis.axvline((times[0] + k * (times[-1] - times[0]) / (times.size - 1) - times[0]) * 1e9,
                     color="0.8", linewidth=0.8)
    axis.set_xlabel("time in the window (ns), reference cycles in grey")
    axis.set_ylabel("edge residual (ps)")
    axis.set_title(args.title)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
