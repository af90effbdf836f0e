#!/usr/bin/env python3
"""Quadrature-spread PNG from the quad_draws.csv that benches/quad.py leaves in its run folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SPACINGS = ("i_to_q", "q_to_ib", "ib_to_qb", "qb_to_i")
LABELS = ("I to Q", "Q to Ib", "Ib to Qb", "Qb to I")
LIMIT_DEG = 4


def read_draws(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError("%s holds no draws" % path)
    try:
        return np.array([[float(row[name]) for name in SPACINGS] for row in rows])
    except (KeyError, ValueError) as err:
        raise ValueError("%s: unreadable draw (%s)" % (path, err)) from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("draws", type=Path, help="quad_draws.csv of one quad bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.draws.is_file():
        sys.exit("no draws at %s" % args.draws)
    try:
        table = read_draws(args.draws)
    except ValueError as err:
        sys.exit(str(err))

    error = table - 90
    figure, axes = plt.subplots(figsize=(6, 3.6))
    jitter = np.linspace(-0.15, 0.15, error.shape[0])
    for k, label in enumerate(LABELS):
        axes.plot(k + jitter, error[:, k], "o", markersize=3.5, label=None)
    axes.axhline(LIMIT_DEG, color="red", linewidth=1)
    axes.axhline(-LIMIT_DEG, color="red", linewidth=1)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xticks(range(4), LABELS)
    axes.set_ylabel("spacing - 90 deg")
    bound = max(LIMIT_DEG + 0.5, float(np.max(np.abs(error))) + 0.5)
    axes.set_ylim(-bound, bound)
    axes.set_title(args.title or "Quadrature over %d mismatch draws" % error.shape[0], fontsize=10)
    axes.text(0.01, 0.02, "worst %.2f deg, sigma %.2f deg a spacing"
              % (np.max(np.abs(error)), np.std(error, ddof=1)),
              transform=axes.transAxes, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=100)


if __name__ == "__main__":
    main()
