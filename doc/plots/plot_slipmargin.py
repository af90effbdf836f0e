#!/usr/bin/env python3
"""quad against the shift of ph2, from the slipmargin_result.json of a slip-margin bench run."""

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
    parser.add_argument("result", type=Path, help="slipmargin_result.json of one slip-margin run")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    if not args.result.is_file():
        sys.exit("no slip-margin result at %s" % args.result)
    result = json.loads(args.result.read_text())
    runs = sorted((key for key in result if key.isdigit()), key=int)
    if not runs:
        sys.exit("%s holds no N" % args.result)

    figure, axes = plt.subplots(len(runs), 1, figsize=(6.4, 1.9 * len(runs) + 0.6), sharex=True)
    for axis, n in zip(np.atleast_1d(axes), runs):
        run = result[n]
        shift = np.array(run["shift_s"]) * 1e12
        quad = np.array(run["quad"])
        order = np.argsort(shift)
        axis.step(shift[order], quad[order], where="mid", color="tab:blue")
        axis.plot(shift, quad, ".", color="tab:blue")
        axis.axvline(run["setup_s"] * 1e12, color="tab:red", linestyle="--",
                     label="setup %.1f ps" % (run["setup_s"] * 1e12))
        axis.axvline(-run["hold_s"] * 1e12, color="tab:green", linestyle="--",
                     label="hold %.1f ps" % (run["hold_s"] * 1e12))
        axis.set_yticks([0, 1])
        axis.set_ylabel("quad, N = %s" % n)
        axis.legend(loc="upper center", fontsize=8)
        axis.grid(alpha=0.3)
    np.atleast_1d(axes)[-1].set_xlabel("ph2 shift from lock (ps, positive late)")
    figure.suptitle("Slip detector in lock, %s corner (schematic, slip-margin bench)"
                    % result.get("corner", "?"), fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
