#!/usr/bin/env python3
"""Phase-noise PNG by source from the budget_spectra.json that benches/jitter.py leaves in its run folder."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = ("ring", "detector", "filter", "bias")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", type=Path, help="budget_spectra.json of one model or budget bench run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if not args.spectra.is_file():
        sys.exit("no spectra at %s" % args.spectra)
    spectra = json.loads(args.spectra.read_text())
    try:
        f = np.asarray(spectra["f"], dtype=float)
        sources = {name: np.asarray(spectra["sources"][name], dtype=float) for name in SOURCES}
        free = np.asarray(spectra["free_ring"], dtype=float)
    except (KeyError, TypeError, ValueError) as err:
        sys.exit("%s is not a budget spectra file (%s)" % (args.spectra, err))
    if any(values.shape != f.shape or np.any(values <= 0) for values in [free, *sources.values()]):
        sys.exit("%s holds a spectrum of another length or a level that is not positive" % args.spectra)

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axis.semilogx(f, 10 * np.log10(free), color="0.6", linestyle="--", linewidth=1,
                  label="free-running ring")
    for name, values in sources.items():
        axis.semilogx(f, 10 * np.log10(values), linewidth=1.2, label=name)
    axis.semilogx(f, 10 * np.log10(sum(sources.values())), color="black", linewidth=1.6, label="total")
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("L(f), estimate (dBc/Hz)")
    axis.set_title(args.title, fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
