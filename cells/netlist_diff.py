#!/usr/bin/env python3
"""Device-for-device comparison of two netlists of one cell, e.g. before and after a redraw."""

import argparse
import sys
from collections import Counter


class NetlistError(ValueError):
    pass


def parse(text):
    """Ports and devices of the one .subckt in text: (ports, {name: tokens after the name})."""
    ports, devices, inside = None, {}, False
    for line in statements(text):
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


# flattened comparison

PASSIVES = "crl"
MAX_TRIES = 2000


class Device:
    """One flattened instance: its kind, terminal nets, and what must match besides the nets."""

    def __init__(self, name, nets, signature):
        self.name, self.nets, self.signature = name, tuple(nets), signature
        self.unordered = signature[0] in PASSIVES

    def render(self):
        return "%s %s %s" % (self.name, " ".join(self.nets), " ".join(self.signature[1:]))


def statements(text):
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
            # the kit's lines carry $-comments of their layout positions
            lines.append(line.split(" $")[0])
    return lines


def read_cells(text):
    """Every .subckt in text by lower-case name: (name, ports, body statements), and the first name."""
    cells, current, first = {}, None, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(".subckt %s opens inside %s" % (words[1] if len(words) > 1 else "", current[0]))
            if len(words) < 2:
                raise NetlistError("unnamed .subckt")
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
            first = first or words[1].lower()
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a .subckt")
            if current[0].lower() in cells:
                raise NetlistError(".subckt %s appears twice" % current[0])
            cells[current[0].lower()] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(".subckt %s has no .ends" % current[0])
    if not cells:
        raise NetlistError("no .subckt found")
    return cells, first


def multiplier(name, words):
    """The m= of an instance line as a whole count, and the words without it."""
    count, rest = 1, []
    for word in words:
        key, equals, value = word.partition("=")
        if equals and key.lower() == "m":
            try:
                count = float(value)
            except ValueError:
                raise NetlistError("%s has m=%s, which is no number" % (name, value)) from None
            if count != int(count) or count < 1:
                raise NetlistError("%s has m=%s, which is no whole count" % (name, value))
            count = int(count)
        else:
            rest.append(word)
    return count, rest


def flatten(text, cell=None):
    """Ports and flattened devices of cell (the first .subckt by default), every m = k as k devices."""
    cells, first = read_cells(text)
    top = (cell or first).lower()
    if top not in cells:
        raise NetlistError("no .subckt %s" % (cell or first))
    devices = []

    def expand(key, path, nets, stack):
        name, _, body = cells[key]
        if key in stack:
            raise NetlistError(".subckt %s places itself" % name)
        if not body:
            raise NetlistError(".subckt %s holds no device" % name)
        # node 0 is global in SPICE
        local = lambda net: net if net == "0" else nets.get(net, path + net)
        seen = set()
        for line in body:
            words = line.split()
            label = path + words[0]
            if words[0].lower() in seen:
                raise NetlistError("device %s appears twice" % label)
            seen.add(words[0].lower())
            kind = words[0][0].lower()
            count, words = multiplier(label, words)
            if kind == "x":
                terminals = [w for w in words[1:] if "=" not in w]
                if len(terminals) < 2:
                    raise NetlistError("%s names no subcircuit" % label)
                child = terminals[-1].lower()
                if child not in cells:
                    raise NetlistError("%s places %s, which the netlist does not hold" % (label, terminals[-1]))
                child_ports = cells[child][1]
                if len(terminals) - 1 != len(child_ports):
                    raise NetlistError("%s joins %d nets to the %d ports of %s"
                                       % (label, len(terminals) - 1, len(child_ports), terminals[-1]))
                for copy in range(count):
                    inner = "%s%s." % (label, "" if count == 1 else "_%d" % copy)
                    joined = dict(zip(child_ports, (local(net) for net in terminals[:-1])))
                    expand(child, inner, joined, stack | {key})
                continue
            if kind in "mn":
                terminal_count = 4
            elif kind in PASSIVES:
                terminal_count = 2
            else:
                raise NetlistError("%s: device kind %s is not compared" % (label, kind.upper()))
            if len(words) < terminal_count + 2 or any("=" in w for w in words[:terminal_count + 2]):
                raise NetlistError("%s is short: %s" % (label, line))
            parameters = words[terminal_count + 2:]
            if any("=" not in w for w in parameters):
                raise NetlistError("%s has a stray word: %s" % (label, line))
            signature = (kind, words[terminal_count + 1].lower()) + tuple(sorted(w.lower() for w in parameters))
            terminals = [local(net) for net in words[1:terminal_count + 1]]
            for copy in range(count):
                devices.append(Device(label if count == 1 else "%s_%d" % (label, copy), terminals, signature))

    ports = cells[top][1]
    expand(top, "", {port: port for port in ports}, frozenset())
    return ports, devices


def net_keys(devices):
    nets = {}
    for number, device in enumerate(devices):
        for role, net in enumerate(device.nets):
            nets.setdefault(net, []).append((number, role))
    return nets


def device_colours(devices, colour):
    found = []
    for device in devices:
        terminals = [colour[net] for net in device.nets]
        if device.unordered:
            terminals.sort()
        found.append((device.signature, tuple(terminals)))
    return found


def refine(sides, colour):
    """Colour refinement over both netlists at once; colour maps (side, net) to a number.

    Yields the device colours of both sides after every round, the last one stable.
    """
    while True:
        rounds = []
        for side, (devices, nets) in enumerate(sides):
            local = {net: colour[(side, net)] for net in nets}
            rounds.append(device_colours(devices, local))
        yield rounds
        keys = {}
        for side, (devices, nets) in enumerate(sides):
            for net, places in nets.items():
                seen = sorted((rounds[side][number], role if not devices[number].unordered else 0)
                              for number, role in places)
                keys[(side, net)] = (colour[(side, net)], tuple(seen))
        numbers = {key: index for index, key in enumerate(sorted(set(keys.values()), key=repr))}
        refined = {node: numbers[key] for node, key in keys.items()}
        if len(set(refined.values())) == len(set(colour.values())):
            return
        colour.clear()
        colour.update(refined)


def classes(colour):
    found = {}
    for (side, net), value in colour.items():
        found.setdefault(value, ([], []))[side].append(net)
    return found


def net_map(sides, colour, tries):
    """A one-to-one map of old nets onto new ones under which the devices are equal, or None."""
    for _ in refine(sides, colour):
        pass
    groups = classes(colour)
    if any(len(old) != len(new) for old, new in groups.values()):
        return None
    open_groups = [group for group in groups.values() if len(group[0]) > 1]
    if not open_groups:
        mapping = {old[0]: new[0] for old, new in groups.values()}
        old_devices, new_devices = sides[0][0], sides[1][0]
        if device_set(old_devices, mapping) == device_set(new_devices):
            return mapping
        return None
    # individualize one net of the smallest open class against each candidate in turn
    old, new = min(open_groups, key=lambda group: len(group[0]))
    fresh = max(colour.values()) + 1
    for candidate in new:
        tries[0] += 1
        if tries[0] > MAX_TRIES:
            raise NetlistError("no net map found in %d tries" % MAX_TRIES)
        trial = dict(colour)
        trial[(0, old[0])] = trial[(1, candidate)] = fresh
        found = net_map(sides, trial, tries)
        if found is not None:
            return found
    return None


def device_set(devices, mapping=None):
    found = Counter()
    for device in devices:
        nets = [mapping[net] if mapping else net for net in device.nets]
        if device.unordered:
            nets.sort()
        found[(device.signature, tuple(nets))] += 1
    return found


def flat_compare(old_text, new_text, cell=None):
    """Differences between two cells flattened with m expanded, internal nets matched by topology.

    Ports keep their names; every internal net may be renamed, one to one.
    """
    old_ports, old = flatten(old_text, cell)
    new_ports, new = flatten(new_text, cell)
    report = []
    if old_ports != new_ports:
        report.append("ports: %s -> %s" % (" ".join(old_ports), " ".join(new_ports)))
    old_sizes = Counter(device.signature for device in old)
    new_sizes = Counter(device.signature for device in new)
    for signature in sorted(set(old_sizes) | set(new_sizes)):
        if old_sizes[signature] != new_sizes[signature]:
            report.append("count %s: %d -> %d" % (" ".join(signature), old_sizes[signature], new_sizes[signature]))

    sides = [(old, net_keys(old)), (new, net_keys(new))]
    ports = set(old_ports) | set(new_ports)
    colour = {}
    for side, (_, nets) in enumerate(sides):
        for net in nets:
            colour[(side, net)] = ("port", net) if net in ports else ("internal",)
    numbers = {key: index for index, key in enumerate(sorted(set(colour.values())))}
    colour = {node: numbers[key] for node, key in colour.items()}
    if net_map(sides, dict(colour), [0]) is not None:
        return report

    # the first round at which the two sides part shows the devices that differ
    for rounds in refine(sides, colour):
        old_round, new_round = Counter(rounds[0]), Counter(rounds[1])
        if old_round != new_round:
            break
    else:
        return report + ["no renaming of the internal nets makes the wiring equal"]
    only_old, only_new = old_round - new_round, new_round - old_round
    for label, side, devices, extra in (("removed", 0, old, only_old), ("added", 1, new, only_new)):
        for number, key in enumerate(rounds[side]):
            if extra[key] > 0:
                extra[key] -= 1
                report.append("%s %s" % (label, devices[number].render()))
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--expect", type=int, default=0,
                        help="number of differences that the intended change makes")
    parser.add_argument("--flat", action="store_true",
                        help="flatten the cell's subcircuits, expand m and match internal nets by topology")
    parser.add_argument("--cell", help="the cell to compare with --flat (the first .subckt by default)")
    args = parser.parse_args()
    try:
        with open(args.old) as old, open(args.new) as new:
            if args.flat:
                report = flat_compare(old.read(), new.read(), args.cell)
            else:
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
