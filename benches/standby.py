#!/usr/bin/env python3
"""Standby bench: supply power of every block in standby, and the held filter's droop at 125 C."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow  # noqa: E402
import logic_power  # noqa: E402
import measure  # noqa: E402
import rtl_sim  # noqa: E402
import spice  # noqa: E402
from filter import C1, C2, C3  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ("bias", "ring", "clkbuf", "ringload", "pulser", "sampler", "gm", "filter",
          "divider", "pfd", "cp", "slipdet")

F_REF = 250e6
T_REF = 1 / F_REF
EDGE = 20e-12
SOURCE_OHMS = 100
SUPPLY_RAMP = 0.5e-9
REF_START = 4e-9
RUN = 32e-9
MAX_STEP = 5e-12
WINDOW = 2 * T_REF
SETTLE_TOL = 0.02

# The sampler's disabled first stages creep towards vdd on subthreshold current, so its
# power still falls by a few tens of nW between the last two windows and reads that much high.
SETTLE_FLOOR = 0.1e-6

# the codes the logic freezes in standby; band 9 holds 4.0 GHz at tt
BAND = 9
GM_CODE = 4
N_DIVIDE = 16
VCTRL_HELD = 0.30
STANDBY = {"en": 1, "run": 0, "gm_en": 0, "cp_en": 0, "rstb": 0, "hold": 1, "preset": 0,
           "vsel0": 0, "vsel1": 0, "samp_en": 0, "pre_en": 0}

# a stopped ring: stage pairs latched as the ring would leave them
RING_STATE = {"ph0": 0, "ph1": 0, "ph2": 1, "ph3": 1, "ph4": 1, "ph5": 1, "ph6": 0, "ph7": 0}

# logic pins on refb, div, lead and quad
LOGIC_LOAD = "1f"

# droop: the blocks that touch vctrl or iin, held, as an operating point at 125 C over the
# tuning range; the sampler outputs and the PFD outputs sit at zero in standby, and the pulse
# is low between reference edges
LEAK_TEMP = 125
LEAK_BLOCKS = ("bias", "ring", "filter", "gm", "cp")
LEAK_TIES = {"pulse": 0, "pulseb": 1, "vsp": 0, "vsn": 0, "up": 0, "dn": 0}
VCTRL_RANGE = (0.15, 0.45)
VCTRL_STEP = 0.05

# band search leaves vctrl within half a band step of vmid, so the loop holds it within this
# window; the hold buffer follows vctrl only from about 0.17 to 0.41 V at ss
HOLD_WINDOW = (0.20, 0.40)
DROOP_SPAN = 100e-6


# measurements

def block_powers(t, currents, vdd, t0, t1):
    """Mean supply power of each block over [t0, t1]; currents are what each supply delivers."""
    if not currents:
        raise measure.MeasureError("no block supplies")
    return {block: measure.average_power(t, current, vdd, t0, t1)
            for block, current in currents.items()}


def check_settled(t, currents, vdd, end, window, tol, floor):
    """Fail when any block's power over the last window differs from the window before it.

    A block passes when the two agree within tol (a fraction) or within floor (watts).
    """
    late = block_powers(t, currents, vdd, end - window, end)
    early = block_powers(t, currents, vdd, end - 2 * window, end - window)
    moving = [block for block in late
              if abs(late[block] - early[block]) > max(tol * late[block], floor)]
    if moving:
        raise measure.MeasureError("supply power still moving in %s" % ", ".join(sorted(moving)))
    return late


def with_logic(powers, logic):
    """Block powers and the logic's (W) as the bench prints them: uW, and the logic's share."""
    if not powers:
        raise measure.MeasureError("no block powers")
    logic = measure._scalar("logic power", logic, positive=True)
    total = sum(powers.values()) + logic
    return {"logic_uw": logic * 1e6, "logic_share_pct": 100 * logic / total, "total_uw": total * 1e6}


def worst_rate(vctrl, current, capacitance, window=None):
    """The vctrl drift (V/s) of largest size over a sweep, signed, from the current into vctrl.

    With window (low, high) only the points of the sweep inside it count.
    """
    vctrl = measure._vector("vctrl", vctrl, 2)
    current = measure._vector("current", current, 2)
    measure._same_length(vctrl=vctrl, current=current)
    capacitance = measure._scalar("capacitance", capacitance, positive=True)
    if window is not None:
        low, high = window
        inside = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError("fewer than two sweep points from %g to %g V" % (low, high))
        vctrl, current = vctrl[inside], current[inside]
    rates = current / capacitance
    return float(rates[np.argmax(np.abs(rates))])


def rate_at(vctrl, current, capacitance, level):
    """The vctrl drift (V/s) at one held level, interpolated in a sweep that must span it."""
    vctrl = measure._increasing("vctrl", measure._vector("vctrl", vctrl, 2))
    current = measure._vector("current", current, 2)
    measure._same_length(vctrl=vctrl, current=current)
    capacitance = measure._scalar("capacitance", capacitance, positive=True)
    level = measure._scalar("level", level)
    if not vctrl[0] <= level <= vctrl[-1]:
        raise measure.MeasureError("vctrl %g V is outside the sweep, %g to %g V"
                                   % (level, vctrl[0], vctrl[-1]))
    return float(np.interp(level, vctrl, current) / capacitance)


# netlists

def read_top(text):
    """Ports and instances (name, nets, cell) of the tether subcircuit in text."""
    statements = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    ports, instances, inside = None, [], False
    for line in statements:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "tether":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            instances.append((words[0], words[1:-1], words[-1]))
        elif inside:
            raise spice.SimError("the top holds a device of its own: %s" % words[0])
    if ports is None:
        raise spice.SimError("no .subckt tether in the top")
    if not instances:
        raise spice.SimError("the top holds no instance")
    return ports, instances


def split_supplies(instances, blocks, shared=None):
    """Instance lines at the top level, each block on its own supply vdd_CELL and vss at 0.

    With shared set, every block takes that supply node instead.
    """
    cells = [cell for _, _, cell in instances]
    unknown = sorted(set(cells) - set(blocks))
    missing = sorted(set(blocks) - set(cells))
    if unknown or missing:
        raise spice.SimError("top and bench disagree on the blocks: unknown %s, missing %s"
                             % (unknown or "none", missing or "none"))
    lines = []
    for name, nets, cell in instances:
        if cells.count(cell) != 1:
            raise spice.SimError("block %s is placed %d times" % (cell, cells.count(cell)))
        if nets[:2] != ["vdd", "vss"]:
            raise spice.SimError("%s does not start with vdd vss" % name)
        nets = [shared or "vdd_" + cell, "0"] + ["0" if net == "vss" else net for net in nets[2:]]
        lines.append(" ".join([name] + nets + [cell]))
    return lines


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def logic_levels():
    levels = dict(STANDBY)
    levels.update({"band%d" % k: b for k, b in enumerate(bits(BAND, 5))})
    levels.update({"gm%d" % k: b for k, b in enumerate(bits(GM_CODE, 3))})
    levels.update({"n%d" % k: b for k, b in enumerate(bits(N_DIVIDE, 5))})
    return levels


def driven_pins(ports, levels, high):
    """Static logic outputs tied to their rail; high is the node of a high pin.

    Through 100 ohm the transient stopped at ff on the first reference edge, with the node
    it named moving from one such pin to the next as each was tied.
    """
    lines = []
    for pin, level in levels.items():
        if pin not in ports:
            raise spice.SimError("the top has no port %s" % pin)
        lines.append("v%s %s %s 0" % (pin, pin, high if level else "0"))
    return lines


def ring_state(vdd):
    return " ".join("v(%s)=%.4g" % (node, vdd if high else 0) for node, high in RING_STATE.items())


def power_deck(corner, ports, instances):
    levels = logic_levels()
    lines = [".options method=gear",
             ".include %s" % (ROOT / "loop/clock_tree_load.sp"),
             "vlogic vlogic 0 pwl(0 0 %.3g {vdd})" % SUPPLY_RAMP]
    lines += ["vdd_%s vdd_%s 0 pwl(0 0 %.3g {vdd})" % (cell, cell, SUPPLY_RAMP) for cell in BLOCKS]
    lines += driven_pins(ports, levels, "vlogic")
    lines += ["vrefsrc refsrc 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)"
              % (REF_START - EDGE / 2, EDGE, EDGE, T_REF / 2 - EDGE, T_REF),
              "rref refsrc ref %d" % SOURCE_OHMS,
              "cref ref 0 20f"]
    lines += ["xload_%s %s 0 clock_tree_load" % (clock, clock)
              for clock in ("ck_i", "ck_ib", "ck_q", "ck_qb")]
    lines += ["c%s %s 0 %s" % (pin, pin, LOGIC_LOAD) for pin in ("refb", "div", "lead", "quad")]
    lines += split_supplies(instances, BLOCKS)
    ring = ring_state(corner.vdd)
    held = " ".join("v(%s)=%.4f" % (node, VCTRL_HELD)
                    for node in ("vctrl", "xfilter.c1", "xfilter.c2", "iin"))
    supplies = " ".join("i(vdd_%s)" % cell for cell in BLOCKS)
    lines += [".ic %s" % ring,
              ".ic %s" % held,
              ".tran 1p %.6g 0 %.3g uic" % (RUN, MAX_STEP),
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "wrdata standby_power.dat %s v(ph0) v(ph4) v(vctrl) v(refb)" % supplies,
              ".endc"]
    return "\n".join(lines)


def leakage_deck(corner, ports, instances, temp):
    levels = logic_levels()
    kept = [item for item in instances if item[2] in LEAK_BLOCKS]
    lines = [".temp %g" % temp,
             "vsupply vdd_leak 0 {vdd}"]
    lines += driven_pins(ports, {pin: level for pin, level in levels.items()
                                 if any(pin in nets for _, nets, _ in kept)}, "vdd_leak")
    lines += ["r%s %s %s %d" % (node, "vdd_leak" if level else "0", node, SOURCE_OHMS)
              for node, level in LEAK_TIES.items()]
    lines += split_supplies(kept, LEAK_BLOCKS, shared="vdd_leak")
    # The operating point can land on the ring latches' metastable point, so the low node of
    # each latch is held at zero by a source. It loads the ring nodes only, never vctrl.
    lines += ["vlatch_%s %s 0 0" % (node, node) for node, high in RING_STATE.items() if not high]
    lines += ["vforce vctrl 0 %.4f" % VCTRL_HELD,
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "dc vforce %.4f %.4f %.4f" % (VCTRL_RANGE[0], VCTRL_RANGE[1] + VCTRL_STEP / 2, VCTRL_STEP),
              "wrdata standby_leak.dat i(vforce) i(vsupply) v(ph0) v(ph4) v(ibhold)",
              ".endc"]
    return "\n".join(lines)


# runs

def top():
    return read_top((ROOT / "loop/tether.sp").read_text())


def droop_sweep(corner, temp=LEAK_TEMP):
    """vctrl and the current that leaks into it (A, positive charging it) at temp."""
    ports, instances = top()
    spice.run(corner, "standby_leak", leakage_deck(corner, ports, instances, temp))
    data = spice.read_wrdata(corner.folder / "standby_leak.dat")
    vctrl = data["v-sweep"]
    if vctrl.size < 2:
        raise spice.SimError("leakage sweep holds %d points" % vctrl.size)
    if np.min(np.abs(data["v(ph0)"] - data["v(ph4)"])) < corner.vdd / 2:
        raise spice.SimError("ring not latched in the leakage run")
    return vctrl, data["i(vforce)"]


def held_capacitance(corner):
    cscale = float(corner.params.get("cscale", "nan"))
    if not np.isfinite(cscale):
        raise spice.SimError("corner header lacks cscale")
    return (C1 + C2 + C3) * cscale


def droop_v_per_s(corner, vctrl=None):
    """Drift of the held vctrl at 125 C with the corner's models and supply, signed (V/s).

    Without vctrl it is the worst over the window where band search leaves the loop;
    with vctrl it is the drift at that held level.
    """
    points, current = droop_sweep(corner)
    if vctrl is None:
        return worst_rate(points, current, held_capacitance(corner), HOLD_WINDOW)
    return rate_at(points, current, held_capacitance(corner), vctrl)


def standby_powers(corner):
    ports, instances = top()
    spice.run(corner, "standby_power", power_deck(corner, ports, instances))
    data = spice.read_wrdata(corner.folder / "standby_power.dat")
    t = data["time"]
    if np.abs(data["v(ph0)"][-1] - data["v(ph4)"][-1]) < corner.vdd / 2:
        raise spice.SimError("ring not latched in standby")
    if measure.crossings(t, data["v(refb)"], corner.vdd / 2, "rise").size < 4:
        raise spice.SimError("refb is not running in standby")
    currents = {cell: -data["i(vdd_%s)" % cell] for cell in BLOCKS}
    return check_settled(t, currents, corner.vdd, t[-1], WINDOW, SETTLE_TOL, SETTLE_FLOOR)


def main():
    corner = spice.Corner()

    # the logic first, as it fails in seconds on a missing or stale routed netlist
    flow.check_current(logic_power.WORK)
    logic = logic_power.standby_power(corner.name, corner.folder / "logic_power")
    print("logic power from the %s Liberty at %.3g V and %.3g C, beside the corner's %.3g V"
          % (corner.name, logic.library_voltage, logic.library_temperature, corner.vdd))

    powers = standby_powers(corner)
    for block in BLOCKS:
        spice.emit("%s_uw" % block, powers[block] * 1e6)
    figures = with_logic(powers, logic.total)
    spice.emit("logic_uw", figures["logic_uw"])
    spice.emit("logic_internal_uw", logic.internal * 1e6)
    spice.emit("logic_switching_uw", logic.switching * 1e6)
    spice.emit("logic_leakage_uw", logic.leakage * 1e6)
    spice.emit("logic_clock_uw", logic.groups["Clock"] * 1e6)
    spice.emit("logic_share_pct", figures["logic_share_pct"])
    spice.emit("logic_lib_vdd", logic.library_voltage)
    spice.emit("logic_lib_temp_c", logic.library_temperature)
    spice.emit("total_uw", figures["total_uw"])

    vctrl, current = droop_sweep(corner)
    capacitance = held_capacitance(corner)
    rate = worst_rate(vctrl, current, capacitance, HOLD_WINDOW)
    spice.emit("droop_v_per_s", rate)
    spice.emit("droop_mv_100us", abs(rate) * DROOP_SPAN * 1e3)
    spice.emit("leak_na", abs(rate) * capacitance * 1e9)
    spice.emit("droop_mid_mv_100us", rate_at(vctrl, current, capacitance, VCTRL_HELD) * DROOP_SPAN * 1e3)
    spice.emit("droop_range_mv_100us", abs(worst_rate(vctrl, current, capacitance)) * DROOP_SPAN * 1e3)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, rtl_sim.ToolError, flow.FlowError) as err:
        print("standby bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
