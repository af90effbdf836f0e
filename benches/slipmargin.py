"""Slip detector's setup and hold margin on ph2 in lock at N = 12 and 18."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import buffer  # noqa: E402
import detector  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_VALUES = (12, 18)
GM_CODE = 4

# ring nodes as the buffer bench feeds them
RING_HIGH_SHARE = buffer.RING_HIGH_SHARE
RAMP_SHARE = buffer.RAMP_SHARE
RING_OHMS = buffer.SOURCE_OHMS

# refb also clocks the PFD and the logic, about 2 fF of flip-flop clock pins; lead and quad
# each drive a synchroniser flip-flop
REFB_LOAD = "2f"
OUTPUT_LOAD = "1f"

# The sweep runs the reference at about 1.5 GHz, a whole number of ring periods, in place of
# 250 MHz, because a run at 4 ns took over 2 CPU-minutes for the coarse steps alone. At ss
# the pulse centre and the slip detector's clock edge fell within 0.01 ps of their places at
# 250 MHz. The lock instant comes from a run of the detector at 250 MHz.
SWEEP_REF = 0.6e-9

# ph2 moves in steps of T/16 over a whole ring period, then in steps of T/192 inside the
# two coarse steps where quad changed
COARSE_STEPS = 16
FINE_STEPS = 12
SETTLE_CYCLES = 1
T_FIRST = 1.0e-9
# ring nodes start toggling here, after the pulser and slip detector have settled from zero
T_START = 0.5e-9
MAX_STEP = 2e-12

# quad is read this long before the next reference edge
READ_AHEAD = 0.2e-9

# In lock ph0 rises through its mid-swing at the pulse centre, and ph2, a quarter period
# later, is still low.
QUAD_IN_LOCK = 0


class BenchError(RuntimeError):
    pass


# margins from the swept outputs

def margins(shifts, outputs, period, expected=QUAD_IN_LOCK):
    """Setup and hold margin from quad against the shift of ph2 (positive: ph2 late).

    Shifts span less than one ring period, and quad repeats with the period, so the points
    are copied a period either side. The run of shifts that keep quad at its lock value and
    hold zero (or, when none does, lie nearest to it) sets the margins. Setup is the late end
    of that run and hold the early end with its sign turned, each halfway to the first shift
    that changed quad, so a clock that samples ph2 inside its edge gives a negative figure on
    that side. Returns (setup, hold, early bracket, late bracket), each bracket the last shift
    that kept quad and the first that changed it, either of which may lie up to a period
    outside the swept span.
    """
    shifts = measure._vector("shifts", shifts, 3)
    outputs = measure._vector("outputs", outputs, 3)
    measure._same_length(shifts=shifts, outputs=outputs)
    period = measure._scalar("period", period, positive=True)
    if not np.all(np.isin(outputs, (0, 1))):
        raise measure.MeasureError("quad outputs must be 0 or 1")
    if np.ptp(shifts) >= period:
        raise measure.MeasureError("shifts span a ring period or more")
    order = np.argsort(shifts)
    shifts, outputs = shifts[order], outputs[order]
    if np.any(np.diff(shifts) == 0):
        raise measure.MeasureError("two outputs share one shift")
    good = outputs == expected
    if not np.any(good):
        raise measure.MeasureError("quad never takes its lock value %d" % expected)
    if np.all(good):
        raise measure.MeasureError("quad never changes over the sweep")
    shifts = np.concatenate((shifts - period, shifts, shifts + period))
    good = np.tile(good, 3)

    # runs of good shifts; the one holding zero or nearest to it
    changes = np.flatnonzero(np.diff(good.astype(int)))
    starts = [0] + list(changes + 1)
    runs = [(a, b) for a, b in zip(starts, list(changes) + [good.size - 1]) if good[a]]
    distance = [0.0 if shifts[a] <= 0 <= shifts[b] else min(abs(shifts[a]), abs(shifts[b]))
                for a, b in runs]
    first, last = runs[int(np.argmin(distance))]
    if first == 0 or last == good.size - 1:
        raise measure.MeasureError("no change of quad bounds the run nearest lock")
    setup = (shifts[last] + shifts[last + 1]) / 2
    hold = -(shifts[first] + shifts[first - 1]) / 2
    return setup, hold, (shifts[first], shifts[first - 1]), (shifts[last], shifts[last + 1])


def fold(shifts, low, period):
    """Shifts moved by whole periods into [low, low + period)."""
    shifts = measure._vector("shifts", shifts, 1)
    return low + np.mod(shifts - low, period)


def fine_shifts(bracket, steps=FINE_STEPS):
    """Shifts strictly between the two ends of a coarse bracket, in equal steps."""
    kept, changed = (float(x) for x in bracket)
    if kept == changed:
        raise measure.MeasureError("a bracket needs two different shifts")
    return kept + (changed - kept) * np.arange(1, steps) / steps


def read_outputs(t, v, edges, vdd):
    """quad as 0 or 1, READ_AHEAD before each reference edge after the first."""
    t, v = measure._waveform(t, v, "v")
    edges = measure._increasing("edges", measure._vector("edges", edges, 2))
    at = edges[1:] - READ_AHEAD
    if at[0] <= edges[0] or at[-1] > t[-1]:
        raise measure.MeasureError("read instants fall outside the run")
    level = np.interp(at, t, v)
    settled = np.abs(level - vdd / 2) > 0.4 * vdd
    if not np.all(settled):
        raise measure.MeasureError("quad sits between the rails (%.3g V) before a reference edge"
                                   % level[~settled][0])
    return (level > vdd / 2).astype(int)


# stimulus

def clean_events(events):
    """Time-ordered (time, level, ramp) events of a clock, alternating, with a flat part
    between any two edges at least as long as their half ramps.

    A segment boundary can leave two edges of one kind in a row or a short pulse, far from any
    sampling instant: the repeat and the pulse are dropped.
    """
    kept = []
    for event in sorted(events):
        if kept and kept[-1][1] == event[1]:
            continue
        if kept and event[0] - kept[-1][0] < kept[-1][2] + event[2]:
            kept.pop()
            continue
        kept.append(event)
    return kept


def ring_node(cycles, phase, high):
    """(time, level, ramp) edges of a ring node over the cycles.

    cycles: (lock instant, ring period, shift) of each reference cycle. The node rises
    through mid-swing phase*period + shift after each lock instant and keeps that timing to
    halfway to the neighbouring cycles. Each edge takes RAMP_SHARE of its ring period.
    """
    events = []
    instants = [c[0] for c in cycles]
    for k, (instant, period, shift) in enumerate(cycles):
        lower = (instant + instants[k - 1]) / 2 if k else T_START
        upper = (instant + instants[k + 1]) / 2 if k + 1 < len(cycles) else instant + SWEEP_REF
        first = instant + phase * period + shift
        ramp = RAMP_SHARE * period
        count_back = int(np.ceil((first - lower) / period)) + 1
        for j in range(-count_back, int(np.ceil((upper - first) / period)) + 1):
            rise = first + j * period
            for time, level in ((rise, high), (rise + period / 2, 0.0)):
                if lower < time <= upper:
                    events.append((time, level, ramp))
    return clean_events(events)


def reference_pwl(edges, vdd):
    """Reference source with the detector bench's edges, high for half of each period."""
    edges = measure._increasing("edges", measure._vector("edges", edges, 2))
    points = [(0.0, 0.0)]
    half = detector.EDGE / 2
    for t, period in zip(edges, np.append(np.diff(edges), edges[-1] - edges[-2])):
        points += [(t - half, 0.0), (t + half, vdd), (t + period / 2 - half, vdd),
                   (t + period / 2 + half, 0.0)]
    return points


def sweep_period(n):
    """Reference period of the sweep at N: the whole number of ring periods nearest above SWEEP_REF."""
    ring = T_REF / n
    return int(np.ceil(SWEEP_REF / ring - 1e-9)) * ring


def plan(centre_delay, blocks):
    """Reference edges and per-cycle (lock instant, ring period, shift) for blocks of (N, shifts).

    Each block opens with SETTLE_CYCLES at its first shift; a last edge closes the last cycle.
    """
    edges, cycles, labels = [T_FIRST], [], []
    for n, shifts in blocks:
        shifts = list(shifts)
        if not shifts:
            raise ValueError("a block at N = %d has no shifts" % n)
        if n not in range(12, 19):
            raise ValueError("N = %r is outside 12 to 18" % (n,))
        for k, shift in enumerate([shifts[0]] * SETTLE_CYCLES + shifts):
            cycles.append((edges[-1] + centre_delay, T_REF / n, float(shift)))
            labels.append((n, None if k < SETTLE_CYCLES else float(shift)))
            edges.append(edges[-1] + sweep_period(n))
    return np.array(edges), cycles, labels


def deck(corner, edges, cycles, name):
    vdd = corner.vdd
    high = RING_HIGH_SHARE * vdd
    nodes = {node: buffer.pwl_text(buffer.edges_pwl(ring_node(cycles, phase, high)))
             for node, phase in (("ph0", 0.0), ("ph2", 0.25))}
    t_stop = edges[-1] + 0.1e-9
    return f"""
.options method=trap

* supplies and controls
vsupply vdd 0 {vdd:.6g}
vground vss 0 0
ven en 0 {vdd:.6g}

* reference through its source impedance, and the pulser that makes refb
vrefsrc refsrc 0 pwl({buffer.pwl_text(reference_pwl(edges, vdd))})
rref refsrc ref {detector.R_REF}
xpulser vdd vss ref en pulse pulseb refb pulser
crefb refb vss {REFB_LOAD}

* ring nodes through the ring's output resistance
vph0 ph0_src 0 pwl({nodes["ph0"]})
rph0 ph0_src ph0 {RING_OHMS}
vph2 ph2_src 0 pwl({nodes["ph2"]})
rph2 ph2_src ph2 {RING_OHMS}

xslipdet vdd vss refb ph0 ph2 lead quad slipdet
clead lead vss {OUTPUT_LOAD}
cquad quad vss {OUTPUT_LOAD}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 1p {t_stop:.6e} 0 {MAX_STEP:.3g} uic
wrdata {name}.txt v(refsrc) v(refb) v(xslipdet.clk) v(ph0) v(ph2) v(quad) v(lead)
.endc
"""


def sweep(corner, centre_delay, blocks, name):
    """quad for every shift of every block, as {N: (shifts, outputs)}, and the waveform."""
    edges, cycles, labels = plan(centre_delay, blocks)
    spice.run(corner, name, deck(corner, edges, cycles, name))
    wave = buffer.distinct_times(spice.read_wrdata(corner.folder / (name + ".txt")))
    placed = measure.crossings(wave["time"], wave["v(refsrc)"], corner.vdd / 2, "rise")
    if placed.size != edges.size or np.max(np.abs(placed - edges)) > 1e-12:
        raise BenchError("%d reference edges simulated, %d placed" % (placed.size, edges.size))
    outputs = read_outputs(wave["time"], wave["v(quad)"], edges, corner.vdd)
    found = {}
    for (n, shift), output in zip(labels, outputs):
        if shift is not None:
            found.setdefault(n, ([], []))
            found[n][0].append(shift)
            found[n][1].append(int(output))
    return found, wave, edges


def clock_delay(wave, edges, centre_delay, vdd):
    """Mean time from the pulse centre to the slip detector's clock edge."""
    clocks = measure.crossings(wave["time"], wave["v(xslipdet.clk)"], vdd / 2, "rise")
    after = np.searchsorted(clocks, edges[:-1])
    if np.any(after >= clocks.size):
        raise BenchError("the slip detector's clock misses a reference edge")
    return float(np.mean(clocks[after] - edges[:-1] - centre_delay))


def main():
    corner = spice.Corner()
    centre_delay, tau_p = detector.timing(corner, GM_CODE)

    # coarse: a whole ring period in T/16 steps
    coarse = [(n, (np.arange(COARSE_STEPS) - COARSE_STEPS // 2) * T_REF / n / COARSE_STEPS)
              for n in N_VALUES]
    found, wave, edges = sweep(corner, centre_delay, coarse, "slipmargin_coarse")
    brackets = {}
    for n in N_VALUES:
        _, _, early, late = margins(*found[n], T_REF / n)
        brackets[n] = (early, late)
        print("N %d coarse: %s" % (n, " ".join("%+.1f:%d" % (s * 1e12, q)
                                              for s, q in zip(*found[n]))), file=sys.stderr)
    skew = clock_delay(wave, edges, centre_delay, corner.vdd)

    # fine: inside both brackets
    fine = [(n, np.concatenate([fine_shifts(b) for b in brackets[n]])) for n in N_VALUES]
    found_fine, _, _ = sweep(corner, centre_delay, fine, "slipmargin_fine")
    setups, holds, record = [], [], {"corner": corner.name}
    for n in N_VALUES:
        period = T_REF / n
        shifts = np.concatenate((found[n][0], fold(found_fine[n][0], min(found[n][0]), period)))
        outputs = list(found[n][1]) + list(found_fine[n][1])
        setup, hold, _, _ = margins(shifts, outputs, period)
        spice.emit("setup_ps_n%d" % n, setup * 1e12)
        spice.emit("hold_ps_n%d" % n, hold * 1e12)
        setups.append(setup)
        holds.append(hold)
        record[str(n)] = {"shift_s": [float(x) for x in shifts], "quad": [int(q) for q in outputs],
                          "setup_s": setup, "hold_s": hold}
    (corner.folder / "slipmargin_result.json").write_text(json.dumps(record, indent=1))

    spice.emit("setup_ps", min(setups) * 1e12)
    spice.emit("hold_ps", min(holds) * 1e12)
    spice.emit("centre_delay_ps", centre_delay * 1e12)
    spice.emit("tau_p_ps", tau_p * 1e12)
    spice.emit("clock_after_centre_ps", skew * 1e12)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, BenchError, ValueError) as err:
        print("slipmargin bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
