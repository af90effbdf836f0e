#!/usr/bin/env python3
"""Loop filter bench: preset levels, charge gain in normal operation, droop and power in hold."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from bias import SOURCE_OHMS, smoothed  # noqa: E402

C1, C2, C3 = 45e-12, 0.9e-12, 0.15e-12
WIRE = 0.15e-15
RING_GATE = 5e-15      # estimated header gate of the ring on vctrl
OFF_FINS = 12          # gm output (8 fins a side) and charge pump output (2), off, rounded up

# preset run: vsel steps to vlo, vhi and back to vmid, then preset is released and a
# known charge goes in through iin
STEPS = ((0.5e-6, "vlo"), (3.0e-6, "vhi"), (5.5e-6, "vmid"))
RELEASE = 8.0e-6
INJECT = 8.3e-6
INJECT_AMPS = 5e-6
INJECT_WIDTH = 400e-9
PRESET_STOP = 9.5e-6
WINDOW = 100e-9
SETTLE_TOL = 1e-3
SMOOTH = 20e-9

# hold run: the droop is timed from the end of the hold edge, and the edge's own step is
# taken against C1 just before it, because in normal operation the leakage of the off gm
# and charge pump flows through R1 and lifts vctrl above C1
HOLD_PRESET_OFF = 0.2e-6
HOLD_ON = 0.23e-6
HOLD_EN_OFF = 0.26e-6
HOLD_SETTLED = HOLD_ON + 100e-9
HOLD_SPAN = 100e-6
HOLD_STEP = 100e-9
EDGE_WINDOW = 5e-9
POWER_WINDOW = 10e-6


# measurements

def window_mean(t, y, t0, t1):
    """Time average of y over [t0, t1] (linear between samples)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise measure.MeasureError("waveform needs equal time and value vectors of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time is not increasing")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise measure.MeasureError("window %.6g to %.6g s is not inside the waveform" % (t0, t1))
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    values = np.interp(grid, t, y)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (t1 - t0))


def preset_levels(t, v, taps, steps, stop, window, tol, smooth):
    """Worst |v - tap| at the end of each step, and the worst time to come within tol of it.

    steps holds (start time, tap name) in time order; a step lasts until the next one or stop.
    """
    if not steps:
        raise measure.MeasureError("no preset steps")
    starts = [start for start, _ in steps] + [stop]
    if any(b <= a for a, b in zip(starts, starts[1:])):
        raise measure.MeasureError("preset steps are not in time order")
    worst_error, worst_settle = 0.0, 0.0
    grid, values = smoothed(t, v, smooth)
    for (start, tap), end in zip(steps, starts[1:]):
        if tap not in taps:
            raise measure.MeasureError("no waveform for tap %s" % tap)
        target = window_mean(t, taps[tap], end - window, end)
        error = window_mean(t, v, end - window, end) - target
        worst_error = max(worst_error, abs(error))
        inside = (grid >= start) & (grid < end)
        settled = measure.settle_time(grid[inside], values[inside], target, tol)
        worst_settle = max(worst_settle, settled - start)
    return worst_error, worst_settle


def charge_step(t, v, before, after):
    """Change of v across a charge injection, with the drift before it taken out.

    A straight line fitted over the window before is extended to the middle of the window after.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    (b0, b1), (a0, a1) = before, after
    if not b0 < b1 <= a0 < a1:
        raise measure.MeasureError("windows must be ordered and not overlap")
    grid = np.linspace(b0, b1, 51)
    inside = window_mean(t, v, b0, b1)
    slope = np.polyfit(grid, np.interp(grid, t, v), 1)[0]
    base = inside + slope * ((a0 + a1) / 2 - (b0 + b1) / 2)
    return window_mean(t, v, a0, a1) - base


def droop(t, v, start, span, window):
    """|v(start + span) - v(start)|, each value a mean over the window that follows the instant."""
    before = window_mean(t, v, start, start + window)
    after = window_mean(t, v, start + span, start + span + window)
    return abs(after - before)


# decks

def driver(name, node, events, vdd):
    """A logic pin driven like the kit's x1 inverter through a source resistance.

    events holds (time, level) pairs after the level at time zero; edges take 20 ps.
    """
    level = events[0][1]
    points = ["0 %g" % (vdd * (1 - level))]
    for time, new in events[1:]:
        points += ["%g %g" % (time, vdd * (1 - level)), "%g %g" % (time + 20e-12, vdd * (1 - new))]
        level = new
    source = "pwl(%s)" % " ".join(points) if len(points) > 1 else points[0].split()[1]
    return ["v%s %s_in 0 %s" % (name, name, source),
            "r%s %s_in %s_gate %d" % (name, name, name, SOURCE_OHMS),
            "Nd%sp %s %s_gate vlogic vlogic pmos_lvt nfin=3 l=21n" % (name, node, name),
            "Nd%sn %s %s_gate 0 0 nmos_lvt nfin=3 l=21n" % (name, node, name)]


def common(vdd):
    # a tighter reltol: with the default, a logic edge into a large gate load can stop
    # the transient with "timestep too small"
    return [".options method=trap reltol=1e-4",
            "vlogic vlogic 0 %g" % vdd,
            "vbias vbias 0 %g" % vdd,
            "vfilter vfilter 0 %g" % vdd,
            "vnext vnext 0 %g" % vdd,
            "Xbias vbias 0 en pre_en ibgm ibcp ibhold vmid vlo vhi bias",
            "Nlgm ibgm ibgm 0 0 nmos_lvt nfin=2 l=21n",
            "Nlcp ibcp ibcp 0 0 nmos_lvt nfin=2 l=42n",
            "Xfilter vfilter 0 iin vctrl vtune hold preset vsel0 vsel1 vmid vlo vhi ibhold filter",
            "Cring vtune 0 %g" % RING_GATE,
            "* gm and charge pump outputs, off",
            "Nnext_p iin vnext vnext vnext pmos_lvt nfin=%d l=21n" % OFF_FINS,
            "Nnext_n iin 0 0 0 nmos_lvt nfin=%d l=21n" % OFF_FINS]


def preset_deck(corner):
    vdd = corner.vdd
    (lo, _), (hi, _), (mid, _) = STEPS
    lines = common(vdd)
    lines += driver("preset", "preset", [(0, 1), (RELEASE, 0)], vdd)
    lines += driver("pre_en", "pre_en", [(0, 1), (RELEASE, 0)], vdd)
    lines += driver("vsel0", "vsel0", [(0, 0), (lo, 1), (hi, 0)], vdd)
    lines += driver("vsel1", "vsel1", [(0, 0), (hi, 1), (mid, 0)], vdd)
    lines += driver("hold", "hold", [(0, 0)], vdd)
    lines += driver("en", "en", [(0, 1)], vdd)
    lines += ["Iinject 0 iin pulse(0 %g %g 20p 20p %g 1)" % (INJECT_AMPS, INJECT, INJECT_WIDTH),
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "tran 1n %g 0 1n" % PRESET_STOP,
              "wrdata filter_preset.txt v(vctrl) v(vmid) v(vlo) v(vhi)",
              ".endc"]
    return "\n".join(lines)


def hold_deck(corner):
    vdd = corner.vdd
    lines = common(vdd)
    lines += driver("preset", "preset", [(0, 1), (HOLD_PRESET_OFF, 0)], vdd)
    lines += driver("pre_en", "pre_en", [(0, 1), (HOLD_PRESET_OFF, 0)], vdd)
    lines += driver("vsel0", "vsel0", [(0, 0)], vdd)
    lines += driver("vsel1", "vsel1", [(0, 0)], vdd)
    lines += driver("hold", "hold", [(0, 0), (HOLD_ON, 1)], vdd)
    lines += driver("en", "en", [(0, 1), (HOLD_EN_OFF, 0)], vdd)
    # nothing switches during the hold, so the step may grow long
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8",
              "tran 1n %g 0 %g" % (HOLD_SETTLED + HOLD_SPAN + 2 * WINDOW, HOLD_STEP),
              "wrdata filter_hold.txt v(vctrl) v(xfilter.c1) i(vfilter)",
              ".endc"]
    return "\n".join(lines)


def main():
    corner = spice.Corner()
    rscale = float(corner.params.get("rscale", "nan"))
    cscale = float(corner.params.get("cscale", "nan"))
    wscale = float(corner.params.get("wscale", "nan"))
    if not all(np.isfinite([rscale, cscale, wscale])):
        raise spice.SimError("corner header lacks rscale, cscale or wscale")

    spice.run(corner, "filter_preset", preset_deck(corner))
    data = spice.read_wrdata(corner.folder / "filter_preset.txt")
    t, v = data["time"], data["v(vctrl)"]
    taps = {name: data["v(%s)" % name] for name in ("vmid", "vlo", "vhi")}
    error, settle = preset_levels(t, v, taps, STEPS, RELEASE, WINDOW, SETTLE_TOL, SMOOTH)
    spice.emit("preset_error_mv", error * 1e3)
    spice.emit("preset_settle_ns", settle * 1e9)

    total = (C1 + C2 + C3) * cscale + 3 * WIRE * wscale + RING_GATE
    expected = INJECT_AMPS * INJECT_WIDTH / total
    step = charge_step(t, v, (RELEASE + 100e-9, INJECT), (INJECT + INJECT_WIDTH + 300e-9, PRESET_STOP))
    spice.emit("charge_error_pct", 100 * (step / expected - 1))

    spice.run(corner, "filter_hold", hold_deck(corner))
    data = spice.read_wrdata(corner.folder / "filter_hold.txt")
    t, v = data["time"], data["v(vctrl)"]
    held = window_mean(t, v, HOLD_SETTLED, HOLD_SETTLED + WINDOW)
    stored = window_mean(t, data["v(xfilter.c1)"], HOLD_ON - EDGE_WINDOW, HOLD_ON)
    spice.emit("hold_vctrl_v", held)
    spice.emit("hold_step_mv", (held - stored) * 1e3)
    spice.emit("droop_mv_100us", droop(t, v, HOLD_SETTLED, HOLD_SPAN, WINDOW) * 1e3)
    end = t[-1]
    power = measure.average_power(t, -data["i(vfilter)"], corner.vdd, end - POWER_WINDOW, end)
    spice.emit("standby_uw", power * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError) as err:
        print("filter bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
