#!/usr/bin/env python3
"""The bandwidth table at every N, in Markdown, from the figures of a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

N_RANGE = range(12, 19)
PICKS = ("", "second_", "third_")
BAND_KEYS = ("band", "vctrl_v", "kvco_ghz_per_v", "chord_ghz_per_v", "count")
N_KEYS = ("gm_low", "gm_high", "bw_low_mhz", "bw_high_mhz", "peaking_db")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(ValueError):
    pass


def read_figures(path):
    """Every 'name = number' line of a bench's log; a name printed twice must agree."""
    path = Path(path)
    if not path.is_file():
        raise TableError("no bench log at %s" % path)
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise TableError("%s: %s is not a number (%r)" % (path, name, text)) from None
        if name in figures and figures[name] != value:
            raise TableError("%s: %s printed twice with different values" % (path, name))
        figures[name] = value
    return figures


def table_rows(figures):
    """One row for each band that band search can keep at each N."""
    rows = []
    for n in N_RANGE:
        try:
            per_n = {key: figures["%s_n%d" % (key, n)] for key in N_KEYS}
        except KeyError as err:
            raise TableError("N = %d lacks %s" % (n, err.args[0])) from None
        picks = [prefix for prefix in PICKS if "%sband_n%d" % (prefix, n) in figures]
        if "" not in picks:
            raise TableError("N = %d has no band" % n)
        for prefix in picks:
            try:
                band = {key: figures["%s%s_n%d" % (prefix, key, n)] for key in BAND_KEYS}
            except KeyError as err:
                raise TableError("N = %d lacks %s" % (n, err.args[0])) from None
            rows.append({"n": n, **band, **per_n})
    return rows


def span(low, high, unit):
    if "%.2f" % low == "%.2f" % high:
        return "%.2f %s" % (low, unit)
    return "%.2f to %.2f %s" % (low, high, unit)


def markdown(rows):
    lines = ["| N | band | lock vctrl | local slope | chord of the counted side | count | gm code "
             "| bandwidth | peaking |",
             "|---|---|---|---|---|---|---|---|---|"]
    shown = set()
    for row in rows:
        first = row["n"] not in shown
        shown.add(row["n"])
        codes = ("%d" % row["gm_low"] if row["gm_low"] == row["gm_high"]
                 else "%d to %d" % (row["gm_low"], row["gm_high"]))
        lines.append("| %s | %d | %.3f V | %.2f GHz/V | %.2f GHz/V | %.2f | %s | %s | %s |" % (
            "%d" % row["n"] if first else "", row["band"], row["vctrl_v"],
            row["kvco_ghz_per_v"], row["chord_ghz_per_v"], row["count"],
            codes if first else "",
            span(row["bw_low_mhz"], row["bw_high_mhz"], "MHz") if first else "",
            "%.2f dB" % row["peaking_db"] if first else ""))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder (build/signoff/tether)")
    parser.add_argument("--bench", default="loopgain")
    parser.add_argument("--corners", default="tt ss ff")
    args = parser.parse_args(argv)
    try:
        for corner in args.corners.split():
            log = Path(args.run) / "spec" / args.bench / corner / "command.log"
            print("%s (%s bench)\n" % (corner, args.bench))
            print(markdown(table_rows(read_figures(log))))
            print()
    except TableError as err:
        print("per_n_table: %s" % err, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
