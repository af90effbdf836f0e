#!/usr/bin/env python3
"""Helper bench: PFD pulse widths and dead-zone charge pump charge against the ref to div offset."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from standby import read_top  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 4e-9
EDGE = 15e-12
HIGH_TIME = 2e-9
IBIAS = 5e-6
OUT_MID = 0.30
COMPLIANCE = (0.15, 0.45)
FULL_FRACTION = 0.1
# charge windows start this long before each ref edge
LEAD = 1e-9
SWEEP_PS = (0, 50, 100, 150, 200, 225, 250, 275, 300, 325, 350, 375, 400, 425, 450,
            475, 500, 550, 600, 700, 800)
COMPLIANCE_PS = (600, 800)
# widths this far above the dead zone give the pump current
LINEAR_MARGIN = 100e-12

# Sense: the charge a cycle with div this far late and early of refb. Late is a slow ring,
# which the ring's negative Kvco speeds up only when charge leaves the filter.
SENSE_OFFSET = 800e-12
SENSE_SWEEP_PS = (800,)
SENSE_FLOOR = 0.2e-15

# the top's nets into the PFD and the pump, and the bench nets that drive them
TOP_NETS = {"vdd": "vdd", "vss": "0", "refb": "ref", "div": "div", "rstb": "rstb", "cp_en": "en",
            "ibcp": "ibias", "iin": "out"}
PFD_PORTS = ("vdd", "vss", "ref", "div", "rstb", "up", "dn")


class BenchError(RuntimeError):
    pass


# measurements

def pulse_widths(t, v, level, windows):
    """Width of the first high pulse of v inside each (start, stop) window, 0 where none."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for start, stop in windows:
        rise = rises[(rises >= start) & (rises < stop)]
        if rise.size == 0:
            widths.append(0.0)
            continue
        fall = falls[falls > rise[0]]
        if fall.size == 0 or fall[0] >= stop:
            raise measure.MeasureError("pulse at %.4g s does not end inside its window" % rise[0])
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def pump_current(widths, charges, least_width):
    """Least-squares slope of charge against pulse width over the widths above least_width."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.shape != charges.shape:
        raise measure.MeasureError("widths and charges differ in length")
    use = widths >= least_width
    if np.count_nonzero(use) < 3:
        raise measure.MeasureError("fewer than 3 pulses wider than %.3g s" % least_width)
    x, y = widths[use], charges[use]
    if np.ptp(x) == 0:
        raise measure.MeasureError("all pulses share one width")
    return float(np.polyfit(x, y, 1)[0])


def dead_zone(widths, charges, current, fraction=FULL_FRACTION):
    """Pulse width at which the charge first reaches fraction of current times width.

    The crossing is interpolated between the widest pulse still below that share of its
    full charge and the next wider one.
    """
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.shape != charges.shape or widths.size < 2:
        raise measure.MeasureError("need matching widths and charges, at least two")
    if not np.all(np.isfinite(widths)) or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("widths or charges not finite")
    if current <= 0:
        raise measure.MeasureError("pump current must be positive, got %g" % current)
    order = np.argsort(widths)
    widths, charges = widths[order], charges[order]
    if widths[0] <= 0:
        raise measure.MeasureError("a pulse has no width")
    share = charges / (current * widths) - fraction
    below = np.flatnonzero(share < 0)
    if below.size == 0:
        raise measure.MeasureError("charge flows at the narrowest pulse: dead zone not bounded")
    last = below[-1]
    if last == widths.size - 1:
        raise measure.MeasureError("no pulse reaches %g of its full charge" % fraction)
    x0, x1 = widths[last], widths[last + 1]
    y0, y1 = share[last], share[last + 1]
    return float(x0 + (x1 - x0) * (-y0) / (y1 - y0))


def zone_figures(up_widths, up_charges, dn_widths, dn_charges):
    """Dead zone and pump current of each side, and the narrower dead zone of the two.

    A first current from the widest pulses places the dead zone, and the current is then
    fitted again over every pulse clear of it.
    """
    figures = {}
    for side, widths, charges in (("up", up_widths, up_charges), ("dn", dn_widths, dn_charges)):
        widths = np.asarray(widths, dtype=float)
        rough = pump_current(widths, charges, np.sort(widths)[-3])
        zone = dead_zone(widths, charges, rough)
        figures["zone_" + side] = zone
        figures["icp_" + side] = pump_current(widths, charges, zone + LINEAR_MARGIN)
    figures["zone"] = min(figures["zone_up"], figures["zone_dn"])
    return figures


def pump_sense(charge_late, charge_early, floor=SENSE_FLOOR):
    """Sign of the charge into the filter while the PFD's up is wider, and the pull a cycle.

    charge_late is the charge a cycle with div late of refb (up wider), charge_early with div
    early. The pull is the lesser charge of the two that moves a ring of negative Kvco towards
    its target: out of the filter when div is late, into it when div is early.
    """
    late = measure._scalar("charge with div late", charge_late)
    early = measure._scalar("charge with div early", charge_early)
    if min(abs(late), abs(early)) < floor:
        raise measure.MeasureError("the pump gives %.3g and %.3g C, under %.3g C: no sense to read"
                                   % (late, early, floor))
    if np.sign(late) == np.sign(early):
        raise measure.MeasureError("the pump gives charge of one sign with div late and early"
                                   " (%.3g and %.3g C)" % (late, early))
    return {"up_sign": int(np.sign(late)), "pull_c": min(-late, early)}


def reset_delays(t, up, dn, resetn, level, windows):
    """Delay from the later of up and dn rising to resetn falling, in each window."""
    times = {}
    for name, v, edge in (("up", up, "rise"), ("dn", dn, "rise"), ("resetn", resetn, "fall")):
        times[name] = measure.crossings(t, v, level, edge)
    delays = []
    for start, stop in windows:
        found = {}
        for name, edges in times.items():
            inside = edges[(edges >= start) & (edges < stop)]
            if inside.size == 0:
                raise measure.MeasureError("no %s edge in window at %.4g s" % (name, start))
            found[name] = inside[0]
        delays.append(found["resetn"] - max(found["up"], found["dn"]))
    return np.array(delays)


# schedule

def schedule(sweep=SWEEP_PS, ranges=True):
    """Events as (offset, out level, en, rstb, use) with one ref edge each.

    A positive offset puts the div edge after the ref edge (an UP pulse). The first
    event after any change of out level or en is a settling event and is not used.
    ranges adds the compliance and leakage events after the sweep.
    """
    events = [(300e-12, OUT_MID, 1, 0, "hold"), (-300e-12, OUT_MID, 1, 0, "hold"),
              (0.0, OUT_MID, 1, 1, "settle")]
    for ps in sweep:
        events.append((ps * 1e-12, OUT_MID, 1, 1, "sweep"))
        if ps:
            events.append((-ps * 1e-12, OUT_MID, 1, 1, "sweep"))
    if not ranges:
        return events
    for level in COMPLIANCE:
        events.append((0.0, level, 1, 1, "settle"))
        for ps in COMPLIANCE_PS:
            events.append((ps * 1e-12, level, 1, 1, "compliance"))
            events.append((-ps * 1e-12, level, 1, 1, "compliance"))
    for level in COMPLIANCE:
        events.append((0.0, level, 0, 1, "settle"))
        events.append((400e-12, level, 0, 1, "leak"))
        events.append((-400e-12, level, 0, 1, "leak"))
    return events


def pwl(points):
    return "PWL(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def clock_points(edges, vdd, invert):
    """Pulses of HIGH_TIME at each edge time; inverted for the bench inverter."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for edge in edges:
        points += [(edge - EDGE / 2, low), (edge + EDGE / 2, high),
                   (edge + HIGH_TIME - EDGE / 2, high), (edge + HIGH_TIME + EDGE / 2, low)]
    return points


def step_points(values, vdd_scale=1.0):
    """A level per event, stepped with EDGE at the start of each charge window."""
    points = [(0.0, values[0] * vdd_scale)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            at = ref_time(k) - LEAD
            points += [(at - EDGE / 2, values[k - 1] * vdd_scale),
                       (at + EDGE / 2, values[k] * vdd_scale)]
    return points


def ref_time(k):
    return (k + 1.5) * REF_PERIOD


def top_helper(text):
    """The PFD and pump instance lines of the top in text, on the bench's nets.

    Returns the lines, the PFD's instance name, and the nets on its up and dn pins. Every net
    must be one that the bench drives or a PFD output, so the bench runs the pump exactly as
    the top wires it.
    """
    _, instances = read_top(text)
    found = {cell: [(name, nets) for name, nets, kind in instances if kind == cell]
             for cell in ("pfd", "cp")}
    for cell, placed in found.items():
        if len(placed) != 1:
            raise BenchError("the top places %d %s cells, not one" % (len(placed), cell))
    pfd_name, pfd_nets = found["pfd"][0]
    if len(pfd_nets) != len(PFD_PORTS):
        raise BenchError("the top's %s has %d nets, the pfd cell %d ports"
                         % (pfd_name, len(pfd_nets), len(PFD_PORTS)))
    outputs = {pfd_nets[PFD_PORTS.index("up")], pfd_nets[PFD_PORTS.index("dn")]}
    lines = []
    for cell in ("pfd", "cp"):
        name, nets = found[cell][0]
        unknown = [net for net in nets if net not in TOP_NETS and net not in outputs]
        if unknown:
            raise BenchError("the top's %s uses nets %s that the helper bench does not drive"
                             % (name, ", ".join(unknown)))
        lines.append(" ".join([name] + [TOP_NETS.get(net, net) for net in nets] + [cell]))
    up, dn = (pfd_nets[PFD_PORTS.index(pin)] for pin in ("up", "dn"))
    return {"lines": lines, "pfd": pfd_name, "up": up, "dn": dn}


def deck(corner, events, folder, helper, name="helper"):
    vdd = corner.vdd
    ref_edges = [ref_time(k) for k in range(len(events))]
    div_edges = [ref_time(k) + offset for k, (offset, *_rest) in enumerate(events)]
    # a step past the last charge window, which must lie inside the waveform
    stop = ref_time(len(events) - 1) + REF_PERIOD - LEAD + EDGE
    lines = [
        ".options method=trap",
        "Vdd vdd 0 %g" % vdd,
        "Vdrv vdrv 0 %g" % vdd,
        "* ref and div come from logic: source, 100 ohm and a logic inverter each",
        "Vref refs 0 %s" % pwl(clock_points(ref_edges, vdd, True)),
        "Rref refs refd 100",
        "Nrefp ref refd vdrv vdrv pmos_lvt nfin=2 l=21n",
        "Nrefn ref refd 0 0 nmos_lvt nfin=2 l=21n",
        "Vdiv divs 0 %s" % pwl(clock_points(div_edges, vdd, True)),
        "Rdiv divs divd 100",
        "Ndivp div divd vdrv vdrv pmos_lvt nfin=2 l=21n",
        "Ndivn div divd 0 0 nmos_lvt nfin=2 l=21n",
        "Vrst rstbs 0 %s" % pwl(step_points([e[3] for e in events], vdd)),
        "Rrst rstbs rstb 100",
        "Ven ens 0 %s" % pwl(step_points([e[2] for e in events], vdd)),
        "Ren ens en 100",
        "* the bias block sources 5 uA into the pump's diode",
        "Ibias vdd ibias %g" % IBIAS,
        "* out sits on the loop filter's 45 pF: a held voltage for single events",
        "Vout out 0 %s" % pwl(step_points([e[1] for e in events])),
        "* PFD and pump as the top wires them",
        *helper["lines"],
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        # no operating point: ngspice finds none for this deck at ss and -40 C, so the run
        # starts from zero with rstb low and settles during the hold events
        "tran 1p %g 0 5p uic" % stop,
        "wrdata %s v(%s) v(%s) v(%s.resetn) i(vout)"
        % (folder / (name + ".txt"), helper["up"], helper["dn"], helper["pfd"]),
        ".endc",
    ]
    return "\n".join(lines)


def run_events(corner, events, name="helper"):
    """Run the events on the top's PFD and pump; widths of up and dn and the charge into out."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    helper = top_helper((ROOT / "loop/tether.sp").read_text())
    spice.run(corner, name, deck(corner, events, folder, helper, name))
    data = spice.read_wrdata(folder / (name + ".txt"))
    t = data["time"]
    # current the pump delivers into out flows into the held source
    i_out = data["i(vout)"]
    starts = np.array([ref_time(k) - LEAD for k in range(len(events))])
    windows = [(start, start + REF_PERIOD) for start in starts]
    charges = measure.charge_per_cycle(t, i_out, np.append(starts, starts[-1] + REF_PERIOD))
    level = corner.vdd / 2
    return {"t": t, "i_out": i_out, "windows": windows, "charges": charges,
            "up_w": pulse_widths(t, data["v(%s)" % helper["up"]], level, windows),
            "dn_w": pulse_widths(t, data["v(%s)" % helper["dn"]], level, windows),
            "up": data["v(%s)" % helper["up"]], "dn": data["v(%s)" % helper["dn"]],
            "resetn": data["v(%s.resetn)" % helper["pfd"]]}


def sense_of(events, charges):
    """pump_sense from the mean charge of the sweep events at +-SENSE_OFFSET."""
    kind = np.array([e[4] for e in events])
    offset = np.array([e[0] for e in events])
    picks = []
    for sign in (1, -1):
        use = (kind == "sweep") & np.isclose(offset, sign * SENSE_OFFSET, rtol=0, atol=1e-13)
        if not np.any(use):
            raise BenchError("no sweep event with div %.0f ps %s" % (SENSE_OFFSET * 1e12,
                                                                    "late" if sign > 0 else "early"))
        picks.append(float(np.mean(np.asarray(charges)[use])))
    found = pump_sense(*picks)
    found.update({"charge_late_c": picks[0], "charge_early_c": picks[1]})
    return found


def sense(corner):
    """The pump's sense on a short run of the top's PFD and pump, for the model's helper."""
    events = schedule(SENSE_SWEEP_PS, ranges=False)
    return sense_of(events, run_events(corner, events, "helper_sense")["charges"])


def main():
    corner = spice.Corner()
    events = schedule()
    run = run_events(corner, events)
    t, charges, windows = run["t"], run["charges"], run["windows"]
    up_w, dn_w = run["up_w"], run["dn_w"]
    kind = np.array([e[4] for e in events])
    offset = np.array([e[0] for e in events])
    level = np.array([e[1] for e in events])
    vdd = corner.vdd

    # reset holds the PFD
    hold = kind == "hold"
    if np.any(up_w[hold] > 0) or np.any(dn_w[hold] > 0):
        raise BenchError("PFD pulses while rstb is low")

    # PFD widths and reset path
    sweep = kind == "sweep"
    error = np.max(np.abs((up_w - dn_w)[sweep] - offset[sweep]))
    zero = sweep & (offset == 0)
    min_pulse = float(max(up_w[zero][0], dn_w[zero][0]))
    both = sweep & (np.abs(offset) <= 100e-12)
    delays = reset_delays(t, run["up"], run["dn"], run["resetn"], vdd / 2,
                          [windows[k] for k in np.flatnonzero(both)])

    # sense, then dead zone and current with the charge of each side taken positive
    found = sense_of(events, charges)
    up_sign = found["up_sign"]
    up_events = sweep & (offset >= 0)
    dn_events = sweep & (offset <= 0)
    zones = zone_figures(up_w[up_events], up_sign * charges[up_events],
                         dn_w[dn_events], -up_sign * charges[dn_events])
    icp_up, icp_dn = zones["icp_up"], zones["icp_dn"]

    # current at the ends of the output range, from the two widest pulses each way
    currents = [icp_up, icp_dn]
    for out_level in COMPLIANCE:
        pick = (kind == "compliance") & (level == out_level)
        for sign, widths in ((1, up_w), (-1, dn_w)):
            use = pick & (np.sign(offset) == sign)
            w, q = widths[use], sign * up_sign * charges[use]
            if w.size != 2 or np.ptp(w) <= 0:
                raise BenchError("compliance pulses at %.2f V are not two widths" % out_level)
            currents.append((q[1] - q[0]) / (w[1] - w[0]))

    # leakage with en low, in the quiet time just before each ref edge
    leaks = []
    for k in np.flatnonzero(kind == "leak"):
        quiet0 = ref_time(k) - 0.9e-9
        quiet1 = ref_time(k) - 0.05e-9
        q = measure.charge_per_cycle(t, run["i_out"], np.array([quiet0, quiet1]))[0]
        leaks.append(abs(q) / (quiet1 - quiet0))

    spice.emit("up_sign", up_sign)
    spice.emit("charge_late_fc", found["charge_late_c"] * 1e15)
    spice.emit("charge_early_fc", found["charge_early_c"] * 1e15)
    spice.emit("pull_fc", found["pull_c"] * 1e15)
    spice.emit("pfd_reset_ps", np.min(delays) * 1e12)
    spice.emit("pfd_min_pulse_ps", min_pulse * 1e12)
    spice.emit("pfd_width_error_ps", error * 1e12)
    spice.emit("dead_zone_ps", zones["zone"] * 1e12)
    spice.emit("dead_zone_up_ps", zones["zone_up"] * 1e12)
    spice.emit("dead_zone_dn_ps", zones["zone_dn"] * 1e12)
    spice.emit("icp_ua", (icp_up + icp_dn) / 2 * 1e6)
    spice.emit("icp_up_ua", icp_up * 1e6)
    spice.emit("icp_dn_ua", icp_dn * 1e6)
    spice.emit("icp_min_ua", min(currents) * 1e6)
    spice.emit("icp_max_ua", max(currents) * 1e6)
    spice.emit("leak_na", max(leaks) * 1e9)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, BenchError) as err:
        print("helper bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
