#!/usr/bin/env python3
"""Device-for-device comparison of two netlists of one cell, e.g. before and after a redraw."""

import argparse
import sys


class NetlistError(ValueError):
    pass


def parse(text):
    """Ports and devices of the one .subckt in text: (ports, {name: tokens after the name})."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise NetlistError("more than one .subckt")
            if len(words) < 2:
                raise NetlistError("unnamed .subckt")
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif keyword == ".ends":
            inside = False
        elif keyword.startswith("."):
            continue
        elif inside:
            name = words[0]
            if name in devices:
                raise NetlistError("device %s appears twice" % name)
            devices[name] = words[1:]
    if ports is None:
        raise NetlistError("no .subckt found")
    if inside:
        raise NetlistError(".subckt has no .ends")
    if not devices:
        raise NetlistError("the .subckt holds no device")
    return ports, devices


def compare(old_text, new_text):
    """Differences as a list of lines; an empty list means the netlists are the same."""
    old_ports, old = parse(old_text)
    new_ports, new = parse(new_text)
    report = []
    if old_ports != new_ports:
        report.append("ports: %s -> %s" % (" ".join(old_ports), " ".join(new_ports)))
    for name in sorted(set(old) - set(new)):
        report.append("removed %s %s" % (name, " ".join(old[name])))
    for name in sorted(set(new) - set(old)):
        report.append("added %s %s" % (name, " ".join(new[name])))
    for name in sorted(set(old) & set(new)):
        if old[name] != new[name]:
            report.append("changed %s: %s -> %s" % (name, " ".join(old[name]), " ".join(new[name])))
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--expect", type=int, default=0,
                        help="number of differences that the intended change makes")
    args = parser.parse_args()
    try:
        with open(args.old) as old, open(args.new) as new:
            report = compare(old.read(), new.read())
    except (OSError, NetlistError) as err:
        print("netlist_diff: %s" % err, file=sys.stderr)
        return 2
    for line in report:
        print(line)
    print("%d differences, %d expected" % (len(report), args.expect))
    return 0 if len(report) == args.expect else 1


if __name__ == "__main__":
    sys.exit(main())
