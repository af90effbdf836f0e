#!/usr/bin/env python3
"""Phase-step PNG from the loop_result.json that benches/whole_loop.py leaves in its run folder."""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

RUNS = {"s_run": "settling run (fitted ring and divider)", "d_run": "direct run (transistors)"}
# a bench that runs more than one gm code keeps one run a code, as s_run_gm3
RUN_KEY = re.compile(r"^(s_run|d_run)(?:_gm(\d+))?$")


def runs_of(result):
    """(label, run) of every settling and direct run in a loop result, in code order."""
    found = []
    for key, run in result.items():
        match = RUN_KEY.match(key)
        if not match:
            continue
        if not isinstance(run, dict):
            raise ValueError("%s is not a run" % key)
        kind, code = match.groups()
        label = RUNS[kind] + ("" if code is None else ", gm code %s" % code)
        found.append(((kind, -1 if code is None else int(code)), label, run))
    return [(label, run) for _, label, run in sorted(found, key=lambda item: item[0])]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("result", type=Path, help="loop_result.json of one loop bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.result.is_file():
        sys.exit("no loop result at %s" % args.result)
    result = json.loads(args.result.read_text())
    try:
        runs = runs_of(result)
    except ValueError as err:
        sys.exit("%s: %s" % (args.result, err))
    if not runs:
        sys.exit("%s holds neither a settling run nor a direct run" % args.result)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for label, run in runs:
        offsets = np.asarray(run["offsets_ps"], dtype=float)
        step = int(run["step_at"])
        if offsets.size < step + 20:
            sys.exit("%s holds %d phase samples in its %s, fewer than a lock window after the step"
                     % (args.result, offsets.size, label))
        error = offsets - offsets[-20:].mean()
        time_ns = (np.arange(offsets.size) - step) * 4.0
        lines = axis.plot(time_ns, error, marker=".", linewidth=1, label=label)
        axis.axvline(run["settle_ns"], color=lines[0].get_color(), linewidth=0.8, linestyle="--")
    axis.axhspan(-2, 2, color="0.9", zorder=0)
    axis.set_xlabel("time from the 15 ps reference step (ns)")
    axis.set_ylabel("sampled phase error (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
