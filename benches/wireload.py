#!/usr/bin/env python3
"""Margins of every row at wscale 1 and 2, from the values.csv of one signoff sim sweep."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/tether.toml"
LIMITS = ROOT / "signoff/tether.limits.toml"
WSCALES = (1.0, 2.0)
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class WireloadError(ValueError):
    pass


# limits and benches

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise WireloadError("%s not found" % path)
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise WireloadError("%s is not TOML (%s)" % (path, err)) from None


def read_rows(limits):
    """Rows of the specification in file order: name, bench, min, max, unit, corners, stretch."""
    every = [entry.get("name") for entry in limits.get("corner", [])]
    if not every or not all(isinstance(name, str) for name in every):
        raise WireloadError("the limits name no corners")
    rows = []
    for entry in limits.get("spec", []):
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise WireloadError("row %r has no figure of the form BENCH.NAME" % (name,))
        bounds = {}
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise WireloadError("row %s: %s is not a number" % (name, key))
            bounds[key] = None if value is None else float(value)
        if bounds["min"] is None and bounds["max"] is None:
            raise WireloadError("row %s has neither min nor max" % name)
        corners = entry.get("corners", every)
        if not isinstance(corners, list) or not corners or not set(corners) <= set(every):
            raise WireloadError("row %s: corners %r are not among %s" % (name, corners, ", ".join(every)))
        rows.append({"name": name, "bench": figure.split(".", 1)[0], **bounds,
                     "unit": entry.get("unit", ""), "corners": corners,
                     "stretch": bool(entry.get("stretch", False))})
    if not rows:
        raise WireloadError("the limits hold no [[spec]] row")
    return rows


def project_rows(limits, config):
    """The specification's rows, then the project's own rows of its configuration."""
    return read_rows({"corner": limits.get("corner", []),
                      "spec": limits.get("spec", []) + config.get("spec", [])})


def read_benches(config):
    """[[bench]] entries of the configuration by name."""
    benches = {}
    for entry in config.get("bench", []):
        if not isinstance(entry.get("name"), str):
            raise WireloadError("a [[bench]] has no name")
        benches[entry["name"]] = entry
    return benches


def wire_benches(rows, benches):
    """Benches that a row names, that exist, and that a corner (so a wire load) reaches."""
    named = list(dict.fromkeys(row["bench"] for row in rows))
    return [name for name in named if name in benches and not benches[name].get("no_corners")]


def not_run_reason(bench, benches, ran):
    if bench in ran:
        return ""
    if bench not in benches:
        return "no [[bench]] named %s yet" % bench
    if benches[bench].get("no_corners"):
        return "no corner or wire load reaches it (%s)" % benches[bench]["no_corners"]
    return "not asked for in this run"


# values

def parse_where(text):
    """('tt', 2.0) from 'tt wscale=2.0'; any other condition stays with the corner's name."""
    words = text.split()
    if not words or "=" in words[0]:
        raise WireloadError("cannot read the point %r" % text)
    corner, wscale = [words[0]], None
    for word in words[1:]:
        match = re.fullmatch(r"(\w+)=(\S+)", word)
        if not match:
            raise WireloadError("cannot read the point %r" % text)
        if match.group(1).lower() == "wscale":
            wscale = to_number(match.group(2), "wscale in %r" % text)
        else:
            corner.append(word)
    if wscale is None:
        raise WireloadError("the point %r sets no wscale" % text)
    return " ".join(corner), wscale


def to_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise WireloadError("%s is not a number: %r" % (what, text)) from None
    if not math.isfinite(value):
        raise WireloadError("%s is not finite: %r" % (what, text))
    return value


def read_values(path):
    """{(row, corner, wscale): [values]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise WireloadError("%s not found: the sweep did not run or wrote nothing" % path)
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [word.strip() for word in lines[0]] != COLUMNS:
        raise WireloadError("%s does not start with the columns %s" % (path, ",".join(COLUMNS)))
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise WireloadError("%s line %d has %d fields, not %d" % (path, number, len(line), len(COLUMNS)))
        corner, wscale = parse_where(line[1])
        value = to_number(line[2], "%s line %d value" % (path, number))
        values.setdefault((line[0], corner, wscale), []).append(value)
    return values


# margins

def margin(row, value):
    """Signed distance from the nearer limit, positive inside it, and that limit."""
    found = []
    if row["min"] is not None:
        found.append((value - row["min"], row["min"]))
    if row["max"] is not None:
        found.append((row["max"] - value, row["max"]))
    return min(found)


def worst(row, values):
    """The value with the least margin, where a point printed several."""
    return min(values, key=lambda value: margin(row, value)[0])


def margins(rows, values, benches, corners=None, wscales=WSCALES):
    """Table lines for every row of the benches run, and the rows with gaps.

    corners: the corners of the sweep for every row, or None for each row's own corners.
    A row that lacks a value at any of its corners and wscales is a gap, never left out quietly.
    """
    low, high = wscales
    lines, gaps = [], []
    for row in rows:
        if row["bench"] not in benches:
            continue
        wanted = row["corners"] if corners is None else corners
        missing = [(corner, wscale) for corner in wanted for wscale in wscales
                   if not values.get((row["name"], corner, wscale))]
        if missing:
            gaps.append("%s has no value at %s" % (
                row["name"], ", ".join("%s wscale=%g" % pair for pair in missing)))
            continue
        for corner in wanted:
            first = worst(row, values[(row["name"], corner, low)])
            second = worst(row, values[(row["name"], corner, high)])
            (margin_low, limit_low), (margin_high, limit_high) = margin(row, first), margin(row, second)
            shares = (percent(margin_low, limit_low), percent(margin_high, limit_high))
            lines.append({"row": row["name"], "corner": corner, "unit": row["unit"],
                          "limit_text": limit_text(row),
                          "values": (first, second), "margins": (margin_low, margin_high),
                          "shares": shares, "move": margin_high - margin_low,
                          "move_share": None if None in shares else shares[1] - shares[0],
                          "judged": corner.split()[0] in row["corners"],
                          "stretch": row["stretch"]})
    stray = sorted({key[0] for key in values} - {row["name"] for row in rows})
    if stray:
        gaps.append("values.csv holds rows that the limits do not: %s" % ", ".join(stray))
    return lines, gaps


# table

def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return "%g to %g" % (row["min"], row["max"])
    return "min %g" % row["min"] if row["min"] is not None else "max %g" % row["max"]


def percent(amount, limit):
    """amount in percent of the limit, or None for a limit of zero."""
    return None if limit == 0 else 100 * amount / abs(limit)


def show(amount, unit, share):
    text = ("%+.4g %s" % (amount, unit)).strip()
    return text + (" (n/a)" if share is None else " (%+.1f %%)" % share)


def table(lines, gaps, rows, benches, ran, source, wscales=WSCALES):
    low, high = wscales
    text = ["# Margins with every wire load doubled", "",
            "From %s. A margin is the distance to the nearer limit, positive inside it, in the "
            "row's unit and in percent of that limit. The move is the change of the margin from "
            "wscale %g to %g, in the unit and in points of that percentage." % (source, low, high), "",
            "| Row | Corner | Limit | wscale %g | wscale %g | Margin at %g | Margin at %g | Move |"
            % (low, high, low, high), "|---" * 8 + "|"]
    for line in lines:
        name = line["row"] + " (stretch)" * line["stretch"]
        corner = line["corner"] + " (not judged here)" * (not line["judged"])
        limit = ("%s %s" % (line["limit_text"], line["unit"])).strip()
        cells = [name, corner, limit, "%.5g" % line["values"][0], "%.5g" % line["values"][1]]
        cells += [show(value, line["unit"], share) for value, share in
                  zip((*line["margins"], line["move"]), (*line["shares"], line["move_share"]))]
        text.append("| " + " | ".join(cells) + " |")
    if gaps:
        text += ["", "Rows without a margin, which fail make wireload:", ""]
        text += ["- %s" % gap for gap in gaps]
    left = [(row["name"], not_run_reason(row["bench"], benches, ran)) for row in rows
            if row["bench"] not in ran]
    if left:
        text += ["", "Rows not in this run:", ""]
        text += ["- %s: %s" % pair for pair in left]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("benches", help="print the benches that make wireload runs")
    tabulate = commands.add_parser("table", help="write the margin table")
    tabulate.add_argument("values", help="spec/values.csv of the sweep")
    tabulate.add_argument("--benches", required=True, help="benches of the sweep, space or comma separated")
    tabulate.add_argument("--corners", default="",
                          help="corners of the sweep, comma separated; none for each row's own")
    tabulate.add_argument("--out", help="table.md to write")
    tabulate.add_argument("--limits", default=str(LIMITS))
    tabulate.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)

    try:
        if args.command == "benches":
            config = read_toml(CONFIG)
            rows = project_rows(read_toml(LIMITS), config)
            print(" ".join(wire_benches(rows, read_benches(config))))
            return 0
        config = read_toml(args.config)
        rows = project_rows(read_toml(args.limits), config)
        benches = read_benches(config)
        ran = [name for name in re.split(r"[\s,]+", args.benches) if name]
        corners = [name for name in args.corners.split(",") if name] or None
        if not ran:
            raise WireloadError("no bench given")
        unknown = [name for name in ran if name not in {row["bench"] for row in rows}]
        if unknown:
            raise WireloadError("no row names the bench %s" % ", ".join(unknown))
        lines, gaps = margins(rows, read_values(args.values), ran, corners)
    except WireloadError as err:
        print("wireload: %s" % err, file=sys.stderr)
        return 1

    text = table(lines, gaps, rows, benches, ran, args.values)
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    for gap in gaps:
        print("wireload: %s" % gap, file=sys.stderr)
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
