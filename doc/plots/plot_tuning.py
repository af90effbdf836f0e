#!/usr/bin/env python3
"""Tuning-curve PNG from the band table that benches/ring.py writes to its log."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROW = re.compile(r"^band\s+(\d+)\s+(.*)$")
POINT = re.compile(r"([\d.]+) V ([\d.]+) GHz")


def read_table(path):
    bands = {}
    for line in path.read_text().splitlines():
        match = ROW.match(line.strip())
        if match:
            points = [(float(v), float(f)) for v, f in POINT.findall(match.group(2))]
            if len(points) < 2:
                raise ValueError("band %s has fewer than two points" % match.group(1))
            bands[int(match.group(1))] = points
    if sorted(bands) != list(range(32)):
        raise ValueError("%s does not hold all 32 bands" % path)
    return bands


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path, help="log of one ring bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.log.is_file():
        sys.exit("no ring bench log at %s" % args.log)
    try:
        bands = read_table(args.log)
    except ValueError as err:
        sys.exit(str(err))

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    colours = plt.cm.viridis
    for band, points in bands.items():
        vctrl, freq = zip(*sorted(points))
        axis.plot(vctrl, freq, color=colours(band / 31), linewidth=1)
    axis.axhspan(3.0, 4.5, color="0.9", zorder=0)
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("ring frequency (GHz)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
