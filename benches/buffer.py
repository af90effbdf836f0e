"""Clock buffer alone into the clock-tree loads at 3.0, 4.0 and 4.5 GHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FREQS = (3.0e9, 4.0e9, 4.5e9)

# Ring node as the buffer sees it: 0 V to 0.9 vdd (the ring's header drops about 10 %) with
# 20-80 % edges of a tenth of a period. A ring run here with the buffer and its loads gave
# 0.62 to 0.68 V and 21 to 33 ps from 4.5 to 3.0 GHz at tt, ss and ff.
RING_HIGH_SHARE = 0.9
RAMP_SHARE = 1 / 6
SOURCE_OHMS = 200

START = 0.2e-9
SETTLE_PERIODS = 3
MEASURE_PERIODS = 6
STEPS_PER_PERIOD = 100

# output pin fed by each ring node, and the phase of that node in degrees
CHANNELS = (("ck_i", "ph1", 45), ("ck_q", "ph3", 135), ("ck_ib", "ph5", 225), ("ck_qb", "ph7", 315))
QUAD_ORDER = ("ck_i", "ck_q", "ck_ib", "ck_qb")

# the stimulus itself must be in quadrature for the output error to be the buffer's
INPUT_QUAD_TOL = 0.05


class BenchError(RuntimeError):
    pass


# measurements

def delays(source, target, period):
    """Time from each source edge to the first target edge after it, within one period."""
    source = measure._increasing("source", measure._vector("source", source, 1))
    target = measure._increasing("target", measure._vector("target", target, 1))
    period = measure._scalar("period", period, positive=True)
    after = np.searchsorted(target, source, side="right")
    if np.any(after >= target.size):
        raise measure.MeasureError("a source edge at %.6g s has no target edge after it"
                                   % source[after >= target.size][0])
    delay = target[after] - source
    if np.any(delay > period):
        raise measure.MeasureError("a target edge follows its source by more than a period")
    return delay


def duty_cycle(rises, falls):
    """Mean share of the period spent high, over whole periods from the first rise."""
    rises = measure._increasing("rises", measure._vector("rises", rises, 2))
    falls = measure._increasing("falls", measure._vector("falls", falls, 1))
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasureError("%d falling edges between rises at %.6g and %.6g s"
                                       % (inside.size, start, end))
        high.append((inside[0] - start) / (end - start))
    return float(np.mean(high))


def transition_times(t, v, low, high, edge):
    """20-80 style transition times: from each crossing of one level to the next of the other."""
    low = measure._scalar("low", low)
    high = measure._scalar("high", high)
    if not low < high:
        raise measure.MeasureError("low level %g is not below high level %g" % (low, high))
    if edge == "rise":
        starts = measure.crossings(t, v, low, "rise")
        ends = measure.crossings(t, v, high, "rise")
    elif edge == "fall":
        starts = measure.crossings(t, v, high, "fall")
        ends = measure.crossings(t, v, low, "fall")
    else:
        raise measure.MeasureError("edge must be 'rise' or 'fall', got %r" % (edge,))
    if starts.size == 0:
        raise measure.MeasureError("no %s edge through %g to %g V" % (edge, low, high))
    after = np.searchsorted(ends, starts, side="right")
    keep = after < ends.size
    if not np.any(keep):
        raise measure.MeasureError("no %s edge completes" % edge)
    span = ends[after[keep]] - starts[keep]

    # an edge that turns back before the far level pairs with the next edge: drop it
    next_start = np.append(starts[1:], np.inf)[keep]
    span = span[ends[after[keep]] < next_start]
    if span.size == 0:
        raise measure.MeasureError("no %s edge goes from %g to %g V" % (edge, low, high))
    return span


def worst_duty_error(duties):
    """Largest distance of any duty cycle from one half, in percent."""
    duties = measure._vector("duties", list(duties), 1)
    if np.any((duties <= 0) | (duties >= 1)):
        raise measure.MeasureError("a duty cycle lies outside 0 to 1")
    return float(np.max(np.abs(duties - 0.5)) * 100)


def distinct_times(wave):
    """The waveform with each run of samples at one printed time cut to its last sample.

    Near an edge ngspice takes steps shorter than the printed resolution of the time.
    """
    t = measure._vector("time", wave.get("time"), 2)
    if np.any(np.diff(t) < 0):
        raise measure.MeasureError("time runs backwards")
    keep = np.append(np.diff(t) > 0, True)
    return {name: np.asarray(values)[keep] for name, values in wave.items()}


def window(edges, t0, t1):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= t0) & (edges <= t1)]


# stimulus

def phase_pwl(rises, falls, low, high, ramp):
    """PWL pairs of a clock with linear edges of the given ramp, centred on each edge time."""
    ramp = measure._scalar("ramp", ramp, positive=True)
    events = [(t, high, ramp) for t in rises] + [(t, low, ramp) for t in falls]
    return edges_pwl(events)


def edges_pwl(events):
    """PWL pairs through (time, level, ramp) events, each a linear edge centred on its time."""
    events = sorted(events)
    if not events:
        raise measure.MeasureError("a clock needs at least one edge")
    for (t0, _, ramp0), (t1, _, ramp1) in zip(events[:-1], events[1:]):
        if t1 - t0 < (ramp0 + ramp1) / 2:
            raise measure.MeasureError("edges at %.6g and %.6g s overlap their ramps" % (t0, t1))
    levels = sorted({level for _, level, _ in events})
    if len(levels) > 2:
        raise measure.MeasureError("a clock has two levels, got %d" % len(levels))
    level = levels[0] if events[0][1] == levels[-1] else levels[-1]
    pairs = [(0.0, level)]
    for t, value, ramp in events:
        if ramp <= 0:
            raise measure.MeasureError("ramp must be positive, got %g" % ramp)
        if t - ramp / 2 <= 0:
            raise measure.MeasureError("edge at %.6g s starts before time zero" % t)
        pairs += [(t - ramp / 2, level), (t + ramp / 2, value)]
        level = value
    return pairs


def pwl_text(pairs):
    return " ".join("%.6e %.6g" % pair for pair in pairs)


def input_edges(freq, phase_deg, t_stop):
    """Rising and falling mid-swing times of a ring node at phase_deg, from START on."""
    period = 1 / freq
    first = START + period * phase_deg / 360
    rises = np.arange(first, t_stop, period)
    return rises, rises + period / 2


# deck

def deck(corner, freq):
    vdd = corner.vdd
    period = 1 / freq
    t_stop = START + (SETTLE_PERIODS + MEASURE_PERIODS + 1) * period
    high = RING_HIGH_SHARE * vdd
    lines = [".include %s" % (ROOT / "loop/clock_tree_load.sp"),
             ".options method=trap",
             "vbuffer vddbuf 0 %.6g" % vdd,
             "vground vss 0 0",
             "ven en 0 %.6g" % vdd]

    # ring nodes: linear edges behind the ring's output resistance
    for _, node, phase in CHANNELS:
        rises, falls = input_edges(freq, phase, t_stop)
        pairs = phase_pwl(rises, falls, 0.0, high, RAMP_SHARE * period)
        lines += ["v%s %s_src 0 pwl(%s)" % (node, node, pwl_text(pairs)),
                  "r%s %s_src %s %g" % (node, node, node, SOURCE_OHMS)]

    lines.append("xclkbuf vddbuf vss ph1 ph5 ph3 ph7 en ck_i ck_ib ck_q ck_qb clkbuf")
    lines += ["xload_%s %s vss clock_tree_load" % (clock, clock) for clock, _, _ in CHANNELS]

    vectors = ["v(%s)" % node for _, node, _ in CHANNELS]
    vectors += ["v(%s)" % clock for clock, _, _ in CHANNELS]
    vectors += ["v(xload_%s.far)" % clock for clock, _, _ in CHANNELS]
    vectors.append("i(vbuffer)")
    # No operating point: at ff and -40 C the run from the gmin-stepped operating point stopped
    # on a too-small time step at 10 ps. From zero every node settles well before START.
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "tran %.3g %.6e 0 %.3g uic" % (period / 1000, t_stop, period / STEPS_PER_PERIOD),
              "wrdata buffer_%s.txt %s" % (label(freq), " ".join(vectors)),
              ".endc"]
    return "\n".join(lines), t_stop


def label(freq):
    """4.5e9 -> '4g5'."""
    tenths = int(round(freq / 1e8))
    return "%dg%d" % (tenths // 10, tenths % 10)


# one frequency

def analyse(wave, freq, vdd):
    period = 1 / freq
    t = wave["time"]
    t0 = START + SETTLE_PERIODS * period
    t1 = t0 + MEASURE_PERIODS * period
    high = RING_HIGH_SHARE * vdd
    result = {"duty": {}, "delay": [], "edge": [], "input_edge": []}

    output_rises = {}
    input_rises = {}
    for clock, node, _ in CHANNELS:
        v_in, v_out, v_far = wave["v(%s)" % node], wave["v(%s)" % clock], wave["v(xload_%s.far)" % clock]
        in_rise = window(measure.crossings(t, v_in, high / 2, "rise"), t0, t1)
        in_fall = window(measure.crossings(t, v_in, high / 2, "fall"), t0, t1)
        out_rise = measure.crossings(t, v_out, vdd / 2, "rise")
        out_fall = measure.crossings(t, v_out, vdd / 2, "fall")
        if in_rise.size < MEASURE_PERIODS - 1:
            raise BenchError("%s has %d rising edges in the window" % (node, in_rise.size))
        result["delay"] += list(delays(in_rise, out_rise, period))
        result["delay"] += list(delays(in_fall, out_fall, period))
        result["duty"][clock] = duty_cycle(window(out_rise, t0, t1), window(out_fall, t0, t1 + period))

        inside = (t >= t0) & (t <= t1)
        for edge in ("rise", "fall"):
            result["edge"] += list(transition_times(t[inside], v_far[inside], 0.2 * vdd, 0.8 * vdd, edge))
            result["input_edge"] += list(transition_times(t[inside], v_in[inside], 0.2 * high,
                                                          0.8 * high, edge))
        output_rises[clock] = window(out_rise, t0, t1)
        input_rises[clock] = in_rise

    result["quad_error_deg"] = measure.quad_error_deg(*(output_rises[c] for c in QUAD_ORDER))
    result["input_quad_deg"] = measure.quad_error_deg(*(input_rises[c] for c in QUAD_ORDER))
    if result["input_quad_deg"] > INPUT_QUAD_TOL:
        raise BenchError("stimulus is %.3f degrees off quadrature" % result["input_quad_deg"])
    result["power"] = measure.average_power(t, -wave["i(vbuffer)"], vdd, t0, t1)
    return result


def main():
    corner = spice.Corner()
    worst_duty = 0.0
    worst_quad = 0.0
    for freq in FREQS:
        text, _ = deck(corner, freq)
        spice.run(corner, "buffer_%s" % label(freq), text)
        wave = distinct_times(spice.read_wrdata(corner.folder / ("buffer_%s.txt" % label(freq))))
        result = analyse(wave, freq, corner.vdd)
        tag = label(freq)
        spice.emit("delay_ps_%s" % tag, np.mean(result["delay"]) * 1e12)
        for clock, _, _ in CHANNELS:
            spice.emit("duty_pct_%s_%s" % (clock[3:], tag), result["duty"][clock] * 100)
        spice.emit("edge_ps_%s" % tag, np.max(result["edge"]) * 1e12)
        spice.emit("input_edge_ps_%s" % tag, np.mean(result["input_edge"]) * 1e12)
        spice.emit("power_mw_%s" % tag, result["power"] * 1e3)
        spice.emit("quad_error_deg_%s" % tag, result["quad_error_deg"])
        worst_duty = max(worst_duty, worst_duty_error(result["duty"].values()))
        worst_quad = max(worst_quad, result["quad_error_deg"])

    spice.emit("duty_error_pct", worst_duty)
    spice.emit("quad_error_deg", worst_quad)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, BenchError) as err:
        print("buffer bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
