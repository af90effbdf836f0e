"""Ring oscillator bench over every band and vctrl, with power and quadrature at 4.0 GHz."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_TARGET = 4.0e9
BANDS = 32
VCTRL = (0.15, 0.25, 0.35, 0.45)
VCTRL_MID = 0.30
FINE_STEP = 0.02
FINE_SPAN = 0.06

# schedule, in seconds or in ring periods. At 35 steps a period the trapezoidal phase error
# reads frequencies roughly half a percent low (extrapolated from 4 and 8 ps steps at tt).
T_SETTLE = 0.2e-9
T_EDGE = 20e-12
START_PERIODS = 1.5
WINDOW_PERIODS = 3.15
STEPS_PER_PERIOD = 35
MARGIN = 1.07
POWER_PERIODS = 8

# schedule calibration on bands 0 and 31 at both ends of vctrl, with windows (slowest
# period) and steps (fastest period) generous enough for every corner
CALIBRATION = {0: (0.35e-9, 0.1e-9), BANDS - 1: (1.5e-9, 0.25e-9)}

# where the inner vctrl points fall between the periods at 0.15 and 0.45 V, on the high side
INNER_SHARE = {0.25: 0.5, 0.35: 0.8}

R_VCTRL = 1e3

# Largest step, by corner, of any deck that carries the loop's loads. Above it the quiet
# sampler's drive nodes (24-fin inverters on about 1.2 fF of drain overlap and wire, a few
# tenths of a picosecond) switch inside one step, and in trap and Gear alike the step collapses
# a few steps later. The ring sweep stopped from 5.5 ps at ff, 9.3 ps at tt and 19.7 ps at ss,
# and each ceiling sits about a sixth below. A corner not listed gets the smallest value.
LOADED_MAX_STEP = {"ff": 4.5e-12, "tt": 7.5e-12, "ss": 16e-12}

# A run whose time step collapses (ASAP7 at some step sizes, with the loads' small nodes) is
# repeated at these fractions of its largest step.
STEP_SCALES = (1.0, 0.6, 0.35)
STALL = re.compile(r"timestep too small|simulation\(s\) aborted|incomplete or empty netlist",
                   re.IGNORECASE)
R_CONTROL = 100

# settling after a start with the bank's nodes at 0 V, after a band change and after a release
# from standby, all in the band at 4.0 GHz and at its vctrl
T_START = 50e-9
T_BAND = 50e-9
T_RELEASE = 50e-9
SETTLE_AFTER = 20e-9
SEGMENTS = ("start", "band", "release")

# The released ring starts from its operating point with run low, the state after a long
# standby. run rises at RELEASE_AT, and the operating point takes the latch state of LATCHED.
RELEASE_AT = 0.1e-9
LATCHED = {"ph%d" % k: k < 4 for k in range(8)}

# Windows of 20 periods, each read as the least-squares slope of its crossing times, averaged
# over both crossings of all four complementary pairs. At 35 steps a period the error of an
# edge depends on where it falls between time points, so ph0 over ph4 alone read from its end
# edges scattered by up to 60 ppm between 12-period windows. We measured the floor with every
# switch device of the bank replaced by an ideal switch (1 ohm on, 1 Tohm off) in a copy of the
# tt netlist, band 13 to 14 at vctrl 0.305 V, at 35 steps a period: 0.7 ppm after the start and
# 1.7 ppm after the band change, against 12 and 61 ppm for end edges of ph0 over ph4.
SETTLE_PERIODS = 20
FINAL_PERIODS = 20
SETTLE_NODES = ("xring.xbank0.plate1", "xring.xbank0.plate4", "xring.xbank0.rail34")

CLOCKS = ("ck_i", "ck_q", "ck_ib", "ck_qb")

# the loop's loads on the ring nodes, wired as in loop/tether.sp, and their quiet controls:
# sampler pulse off, divider running at N = 18
LOAD_CELLS = ("sampler", "divider", "slipdet", "ringload")
LOAD_N = 18

# input gates (pmos, nmos fins) of the divider and the slip detector, which the tuning decks
# place as gate loads in place of the cells: the divider's inverter and the flip-flop's data
# pin on ph2, the slip detector's inverter on ph0
INPUT_GATES = {"ph0": (1, 8), "ph2": (4, 5)}


def loop_loads(vdd, cells=None, node=None, tag="", whole=False):
    """Instance lines of the ring's loads; cells maps a cell to the subcircuit to place.

    Without whole the divider and slip detector are their input gates only. Their kit
    flip-flops and fast internal nodes tripled the tuning runs' CPU and move the ring by
    far less than its step. node maps a ring node to the deck's net and tag names the
    instances, for decks that hold more than one ring.
    """
    cells = dict(cells or {})
    name = lambda cell: cells.get(cell, cell)
    node = node or (lambda net: net)
    local = lambda net: "load%s_%s" % (tag, net)
    phases = " ".join(node("ph%d" % k) for k in range(8))
    lines = ["vload%s_high %s 0 %.6g" % (tag, local("high_src"), vdd),
             "rload%s_high %s %s %g" % (tag, local("high_src"), local("high"), R_CONTROL),
             "rload%s_low %s vss %g" % (tag, local("low"), R_CONTROL),
             "xsampler%s vdd vss %s %s %s %s %s %s %s %s"
             % (tag, node("ph0"), node("ph4"), local("low"), local("high"), local("high"),
                local("vsp"), local("vsn"), name("sampler")),
             "xringload%s vdd vss %s %s %s" % (tag, local("high"), phases, name("ringload"))]
    if not whole:
        for net, (p_fins, n_fins) in INPUT_GATES.items():
            lines += ["ngate%s_%sp vdd %s vdd vdd pmos_lvt nfin=%d l=21n" % (tag, net, node(net), p_fins),
                      "ngate%s_%sn vss %s vss vss nmos_lvt nfin=%d l=21n" % (tag, net, node(net), n_fins)]
        return lines

    # the slip detector's reference is held high: held low, its transparent master latches
    # follow the ring and stop the time step in both trap and Gear
    bits = " ".join(local("n%d" % bit) for bit in range(5))
    for bit in range(5):
        level = local("high") if (LOAD_N >> bit) & 1 else local("low")
        lines.append("rload%s_n%d %s %s %g" % (tag, bit, level, local("n%d" % bit), R_CONTROL))
    lines += ["xdivider%s vdd vss %s %s %s %s %s"
              % (tag, node("ph2"), bits, local("high"), local("div"), name("divider")),
              "xslipdet%s vdd vss %s %s %s %s %s %s"
              % (tag, local("high"), node("ph0"), node("ph2"), local("lead"), local("quad"),
                 name("slipdet"))]
    return lines


# scheduling

def band_points(band):
    """The four coarse points of a band, vctrl going up for even codes and down for odd."""
    levels = VCTRL if band % 2 == 0 else VCTRL[::-1]
    return [(band, v) for v in levels]


def estimate_periods(calibration, band):
    """Upper estimates of the period at each coarse point of a band, and its fastest period.

    The period grows close to linearly with the band code, so it is interpolated along the
    code between bands 0 and 31 at each end of vctrl.
    """
    try:
        codes = sorted(calibration)
        table = [[float(calibration[code][v]) for v in (VCTRL[0], VCTRL[-1])] for code in codes]
    except (TypeError, KeyError, ValueError):
        raise measure.MeasureError("calibration needs a period at vctrl %g and %g V for each band"
                                   % (VCTRL[0], VCTRL[-1])) from None
    if len(codes) < 2 or not np.all(np.isfinite(table)) or np.min(table) <= 0:
        raise measure.MeasureError("calibration needs positive periods for two bands or more")
    ends = {}
    for v in (VCTRL[0], VCTRL[-1]):
        ends[v] = float(np.interp(band, codes, [calibration[code][v] for code in codes]))
    periods = []
    for _, v in band_points(band):
        share = INNER_SHARE.get(v, 0.0 if v == VCTRL[0] else 1.0)
        periods.append(MARGIN * (ends[VCTRL[0]] + share * (ends[VCTRL[-1]] - ends[VCTRL[0]])))
    return periods, ends[VCTRL[0]]


def schedule(points, periods):
    """Rows (band, vctrl, start, window start, window end) for one transient."""
    rows = []
    t = START_PERIODS * periods[0]
    for (band, vctrl), period in zip(points, periods):
        t0 = t + T_SETTLE
        t1 = t0 + WINDOW_PERIODS * period
        rows.append((band, vctrl, t, t0, t1))
        t = t1
    return rows


def pwl_pairs(values, starts):
    """PWL time-value pairs that step to each value at its start time over T_EDGE."""
    pairs = [(0.0, values[0])]
    for before, value, start in zip(values[:-1], values[1:], starts[1:]):
        pairs += [(start, before), (start + T_EDGE, value)]
    return pairs


# simulation

def circuit(corner, band, pairs, cells=None, whole=False, method="trap", include=None,
            band_changes=(), bank=None):
    """The ring deck, starting in band; band_changes lists (time, band) steps after the start.

    bank is the start level of the band bank's inner nodes, its held level unless given.
    """
    vdd = corner.vdd
    lines = [".include %s" % path for path in ([include] if include else [])]
    lines += [".include %s" % (ROOT / "loop/clock_tree_load.sp"),
             ".options method=%s klu" % method,
             "vddring vdd 0 %.6g" % vdd,
             "vddbuf vddb 0 %.6g" % vdd,
             "vss vss 0 0",
             "vrun run 0 %.6g" % vdd,
             "ven en 0 %.6g" % vdd,
             "vvctrl vctrl_src 0 PWL(%s)" % " ".join("%.6e %.6g" % pair for pair in pairs),
             "rvctrl vctrl_src vctrl %g" % R_VCTRL]

    # DC band sources unless the band steps
    codes = [band] + [code for _, code in band_changes]
    starts = [0.0] + [time for time, _ in band_changes]
    for bit in range(5):
        levels = [vdd * ((code >> bit) & 1) for code in codes]
        if len(codes) == 1:
            lines.append("vband%d band%d_src 0 %.6g" % (bit, bit, levels[0]))
        else:
            lines.append("vband%d band%d_src 0 PWL(%s)" % (bit, bit, " ".join(
                "%.6e %.6g" % pair for pair in pwl_pairs(levels, starts))))
        lines.append("rband%d band%d_src band%d %g" % (bit, bit, bit, R_CONTROL))
    cells = dict(cells or {})
    lines += ["xring vdd vss vctrl band0 band1 band2 band3 band4 run "
              "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 %s" % cells.get("ring", "ring"),
              "xclkbuf vddb vss ph1 ph5 ph3 ph7 en ck_i ck_ib ck_q ck_qb %s"
              % cells.get("clkbuf", "clkbuf")]
    lines += ["xload_%s %s vss clock_tree_load" % (clock, clock) for clock in CLOCKS]
    lines += loop_loads(vdd, cells, whole=whole)

    # Start from a consistent snapshot of the running ring (ph0 to ph3 high, the last stage
    # about to switch) without an operating point. At ff the operating point with the band
    # capacitors' bottom plates floating behind off switches hit singular gmin steps.
    high = 0.9 * vdd
    state = {"vdd": vdd, "vddb": vdd, "run": vdd, "en": vdd, "vctrl_src": pairs[0][1], "vctrl": pairs[0][1]}
    for bit in range(5):
        state["band%d_src" % bit] = state["band%d" % bit] = vdd * ((band >> bit) & 1)
    state.update({"ph%d" % node: high if node < 4 else 0.0 for node in range(8)})
    state.update(running_snapshot("xring", high, BANK_SHARE * vdd if bank is None else bank, band))
    state.update({"xclkbuf.xi.mid": 0.0, "xclkbuf.xib.mid": vdd, "xclkbuf.xq.mid": 0.0,
                  "xclkbuf.xqb.mid": vdd, "xclkbuf.foot": 0.0})
    for clock in CLOCKS:
        level = vdd if clock in ("ck_i", "ck_q") else 0.0
        state[clock] = state["xload_%s.far" % clock] = level
    lines.append(".ic " + " ".join("v(%s)=%.4g" % item for item in state.items()))
    return lines


# the band bank's off nodes, held at BANK_SHARE of the supply by the level cell's dividers
BANK_SHARE = 0.47
BANK_NODES = (["plate%d" % bit for bit in range(5)] + ["rail34", "foot34"]
              + ["unit%s_%d" % (segment, bit) for segment in ("3", "4", "34") for bit in range(3)])
BANK_LINES = (["level%d" % bit for bit in range(5)] + ["level34"]
              + ["level%s_%d" % (segment, bit) for segment in ("3", "4", "34") for bit in range(3)])


def running_snapshot(instance, high, bank=0.0, band=None):
    """Levels of the ring's inner nodes in the running snapshot, under the instance name.

    bank is the level of the band bank's inner nodes, its level lines and vbank: 0 for a start
    with the bank discharged, or the held level. With band given, a node that the band
    switches to vss starts there and only the held nodes start at bank.
    """
    state = {"%s.vring" % instance: high, "%s.runb" % instance: 0.0}
    for stage in range(4):
        state["%s.xstage%d.xp" % (instance, stage)] = high
        state["%s.xstage%d.xn" % (instance, stage)] = 0.0
    state.update(bank_levels(instance, bank, band))
    return state


def held_nodes(band):
    """The bank's inner nodes and level lines that band leaves off their switches' vss."""
    bit = lambda k: (band >> k) & 1
    segment = {"3": bit(3), "4": bit(4), "34": bit(3) & bit(4)}
    held = {"plate%d" % k: not bit(k) for k in range(3)}
    held.update({"plate3": not bit(3), "plate4": not bit(4), "rail34": not segment["34"],
                 "foot34": not bit(4)})
    held.update({"unit%s_%d" % (name, k): not (bit(k) and on) for name, on in segment.items()
                 for k in range(3)})

    # each line sits at vbank exactly while the nodes it holds are off their switches
    lines = {"level%d" % k: held["plate%d" % k] for k in range(5)}
    lines["level34"] = held["rail34"]
    lines.update({"level%s" % net[len("unit"):]: held[net] for net in held if net.startswith("unit")})
    return held, lines


def bank_levels(instance, level, band=None):
    """The band bank's inner nodes, its level lines and vbank.

    Without band every one sits at level. With band, the nodes and lines that band switches
    to vss sit there and the held ones at level.
    """
    state = {"%s.xlevel.vbank" % instance: level}
    if band is None:
        held = dict.fromkeys(BANK_NODES, True)
        lines = dict.fromkeys(BANK_LINES, True)
    else:
        held, lines = held_nodes(band)
    for line in BANK_LINES:
        state["%s.%s" % (instance, line)] = level if lines[line] else 0.0
    for node in range(8):
        for net in BANK_NODES:
            state["%s.xbank%d.%s" % (instance, node, net)] = level if held[net] else 0.0
    return state


def job(points, periods, fastest):
    """One transient: its band, schedule rows, vctrl PWL pairs, stop time and largest step."""
    bands = {band for band, _ in points}
    if len(bands) != 1:
        raise ValueError("a transient runs one band, got %s" % sorted(bands))
    rows = schedule(points, periods)
    pairs = pwl_pairs([row[1] for row in rows], [row[2] for row in rows])
    return {"band": bands.pop(), "rows": rows, "pairs": pairs,
            "t_stop": rows[-1][4], "t_max": fastest / STEPS_PER_PERIOD}


def loaded_max_step(corner):
    return LOADED_MAX_STEP.get(corner.name, min(LOADED_MAX_STEP.values()))


def stalled(corner, label):
    """True when the only errors in a deck's log are time steps that collapsed."""
    log = corner.folder / (label + ".log")
    if not log.is_file():
        return False
    bad = [line for line in log.read_text().splitlines() if spice.FATAL.search(line)]
    collapsed = any("timestep too small" in line.lower() for line in bad)
    return collapsed and all(STALL.search(line) for line in bad)


def simulate(corner, name, jobs, vectors, **options):
    """Run each job in an ngspice process of its own; a waveform per job.

    Each deck starts its bank for its own band (circuit), which one deck altered from band to
    band could not do. options go to circuit (the subcircuits to place, whole loads,
    integration method). A job's largest step is at most the corner's LOADED_MAX_STEP, and a
    job whose time step collapses all the same is run again at a shorter largest step, as in
    STEP_SCALES.
    """
    waves, pending = {}, list(range(len(jobs)))
    ceiling = loaded_max_step(corner)
    for attempt, scale in enumerate(STEP_SCALES):
        label = name if attempt == 0 else "%s_step%d" % (name, attempt)
        failed = []
        for slot, number in enumerate(pending):
            item = jobs[number]
            deck = "%s_%d" % (label, slot)
            output = corner.folder / (deck + ".txt")
            output.unlink(missing_ok=True)
            lines = circuit(corner, item["band"], item["pairs"], **options)
            t_max = min(item["t_max"], ceiling)
            lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                      "save %s" % " ".join(vectors),
                      "tran 1p %.6e 0 %.6e uic" % (item["t_stop"], scale * t_max),
                      "wrdata %s %s" % (output.name, " ".join(vectors)), ".endc"]
            try:
                spice.run(corner, deck, "\n".join(lines))
            except spice.SimError:
                if not stalled(corner, deck):
                    raise
            try:
                wave = spice.read_wrdata(output)
            except spice.SimError:
                failed.append(number)
                continue
            if wave["time"][-1] < item["t_stop"] * (1 - 1e-6):
                failed.append(number)
                continue
            waves[number] = wave
        if not failed:
            break
        print("%s: %d of %d runs stopped on the time step at %.2f of the largest step"
              % (name, len(failed), len(pending), scale), file=sys.stderr)
        pending = failed
    else:
        raise spice.SimError("%s: the time step collapsed in %d runs at every step tried (bands %s)"
                             % (name, len(pending), sorted({jobs[n]["band"] for n in pending})))
    return [waves[number] for number in range(len(jobs))]


def ring_edges(wave):
    return measure.crossings(wave["time"], wave["v(ph0)"] - wave["v(ph4)"], 0.0, "rise")


def window_edges(edges, row):
    band, vctrl, _, t0, t1 = row
    inside = edges[(edges >= t0) & (edges <= t1)]
    if inside.size == 0:
        raise spice.SimError("band %d does not oscillate at vctrl %.3f V" % (band, vctrl))
    if inside.size < 3:
        raise spice.SimError("band %d at vctrl %.3f V: %d edges in the window, the period is "
                             "longer than scheduled" % (band, vctrl, inside.size))
    return inside


def sweep(corner, name, jobs, vectors=("v(ph0)", "v(ph4)"), **options):
    """Ring frequency at every point of every job, keyed by (band, vctrl), and the waveforms."""
    waves = simulate(corner, name, jobs, list(vectors), **options)
    freqs = {}
    for item, wave in zip(jobs, waves):
        edges = ring_edges(wave)
        for row in item["rows"]:
            freqs[row[:2]] = measure.frequency(window_edges(edges, row))
    return freqs, waves


# tuning curves

def vctrl_at(vctrl, freq, f_target):
    """vctrl where a monotonic falling tuning curve passes f_target, linearly interpolated."""
    if measure.kvco_at(vctrl, freq, f_target) >= 0:
        raise measure.MeasureError("tuning curve rises with vctrl")
    order = np.argsort(freq)
    return float(np.interp(f_target, np.asarray(freq, float)[order], np.asarray(vctrl, float)[order]))


def choose_band(curves, f_target):
    """The band whose curve holds f_target nearest the middle of the vctrl range."""
    best = None
    for band, (vctrl, freq) in enumerate(curves):
        if not min(freq) <= f_target <= max(freq):
            continue
        v = vctrl_at(vctrl, freq, f_target)
        if best is None or abs(v - VCTRL_MID) < abs(best[1] - VCTRL_MID):
            best = (band, v)
    if best is None:
        raise measure.MeasureError("no band reaches %.4g GHz" % (f_target * 1e-9))
    return best


def merge_points(vctrl_a, freq_a, vctrl_b, freq_b):
    """One curve from two sets of points, sorted by vctrl, the first set kept on a tie."""
    vctrl = np.concatenate((vctrl_a, vctrl_b))
    freq = np.concatenate((freq_a, freq_b))
    order = np.argsort(vctrl, kind="stable")
    vctrl, freq = vctrl[order], freq[order]
    keep = np.concatenate(([True], np.diff(vctrl) > 1e-6))
    return vctrl[keep], freq[keep]


def cubic_root(vctrl, freq, f_target):
    """vctrl where the cubic through four tuning points passes f_target, within their span."""
    vctrl = np.asarray(vctrl, float)
    vctrl_at(vctrl, freq, f_target)
    if vctrl.size != 4:
        raise measure.MeasureError("a cubic needs four points, got %d" % vctrl.size)
    fit = np.polynomial.Polynomial.fit(vctrl, freq, 3)
    roots = [r.real for r in (fit - f_target).roots()
             if abs(r.imag) < 1e-9 and vctrl.min() <= r.real <= vctrl.max()]
    if len(roots) != 1:
        raise measure.MeasureError("the cubic passes %.4g GHz %d times" % (f_target * 1e-9, len(roots)))
    return float(roots[0])


def tuning(corner, power_point=False):
    """Tuning curve of every band (vctrl and frequency arrays), and band, vctrl and Kvco at 4.0 GHz.

    With power_point the last run also holds the ring at 4.0 GHz, by the cubic through the
    coarse points, for power and quadrature.
    """

    # schedule calibration on the outer bands
    jobs = []
    for band, (slowest, fastest) in CALIBRATION.items():
        points = [(band, VCTRL[0]), (band, VCTRL[-1])]
        jobs.append(job(points, [MARGIN * slowest] * 2, fastest))
    found, _ = sweep(corner, "ring_calibrate", jobs)
    calibration = {band: {v: 1 / found[(band, v)] for v in (VCTRL[0], VCTRL[-1])}
                   for band in CALIBRATION}

    # every band, one transient each
    jobs = []
    for band in range(BANDS):
        periods, fastest = estimate_periods(calibration, band)
        jobs.append(job(band_points(band), periods, fastest))
    found, _ = sweep(corner, "ring_sweep", jobs)
    curves = [(np.array(VCTRL), np.array([found[(band, v)] for v in VCTRL])) for band in range(BANDS)]
    band_4g, guess = choose_band(curves, F_TARGET)

    # finer points around the first guess for vctrl and Kvco
    low = max(VCTRL[0], guess - FINE_SPAN)
    high = min(VCTRL[-1], guess + FINE_SPAN)
    fine_v = np.round(np.arange(low, high + FINE_STEP / 2, FINE_STEP), 4)
    points = [(band_4g, float(v)) for v in fine_v]
    slowest, fastest = 1 / curves[band_4g][1].min(), 1 / curves[band_4g][1].max()
    jobs = [job(points, [MARGIN * slowest] * len(points), fastest)]
    vectors = ["v(ph0)", "v(ph4)"]
    if power_point:
        estimate = cubic_root(*curves[band_4g], F_TARGET)
        period = 1 / F_TARGET
        jobs.append(job([(band_4g, estimate)], [MARGIN * POWER_PERIODS / WINDOW_PERIODS * period], period))
        vectors += ["v(xring.vring)"] + ["v(%s)" % clock for clock in CLOCKS] + ["i(vddring)", "i(vddbuf)"]
    found, waves = sweep(corner, "ring_fine", jobs, vectors)
    fine_f = np.array([found[point] for point in points])
    curves[band_4g] = merge_points(fine_v, fine_f, *curves[band_4g])
    result = {"bands": curves, "band_4g": band_4g,
              "vctrl_4g": vctrl_at(fine_v, fine_f, F_TARGET),
              "kvco_4g": measure.kvco_at(fine_v, fine_f, F_TARGET)}
    if power_point:
        result["power_point"] = quad_and_power(corner, waves[-1], jobs[-1]["rows"][0])
    return result


# settling after a start and a band change

def neighbour_band(band):
    """The adjacent band code that differs from band in the most bits."""
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise measure.MeasureError("band must be a code from 0 to %d, got %r" % (BANDS - 1, band))
    neighbours = [code for code in (band + 1, band - 1) if 0 <= code < BANDS]
    return max(neighbours, key=lambda code: bin(code ^ band).count("1"))


def ring_crossings(wave):
    """Rising crossings of ph0 over ph4, then both crossings of every complementary pair."""
    t = wave["time"]
    pairs = [wave["v(ph%d)" % k] - wave["v(ph%d)" % (k + 4)] for k in range(4)]
    more = [measure.crossings(t, pair, 0.0, edge) for pair in pairs for edge in ("rise", "fall")]
    return more[0], more[1:]


def settle_figures(edges, t_start, t_band, more=()):
    """Worst moves after the start (0 to t_start) and after the band change (to t_start + t_band)."""
    segments = {"start": (0.0, t_start), "band": (t_start, t_start + t_band)}
    found = {name: measure.settle_move(edges, begin, end, SETTLE_PERIODS, SETTLE_AFTER,
                                       FINAL_PERIODS, more)
             for name, (begin, end) in segments.items()}
    found["worst"] = worst_segment(found)
    return found


def worst_segment(found):
    """The segment of found (start, band, release) with the largest move."""
    names = [name for name in SEGMENTS if name in found]
    if not names:
        raise measure.MeasureError("no settling segment to judge")
    return max(names, key=lambda name: found[name]["ppm"])


def settle_table(found):
    """Rows of the frequency-against-time table of every segment."""
    rows = []
    for name in [name for name in SEGMENTS if name in found]:
        item = found[name]
        for begin, end, freq, move, judged in zip(item["begin"], item["end"], item["freq"],
                                                  item["move_ppm"], item["judged"]):
            rows.append((name, begin, end, freq, move, bool(judged)))
    return rows


def settling(corner, result):
    """Start in the band at 4.0 GHz, change to its neighbour after T_START, run T_BAND more."""
    band, vctrl = result["band_4g"], result["vctrl_4g"]
    target = neighbour_band(band)
    fastest = max(float(np.interp(vctrl, *result["bands"][code])) for code in (band, target))
    t_stop = T_START + T_BAND
    item = {"band": band, "rows": [], "pairs": [(0.0, vctrl), (t_stop, vctrl)],
            "t_stop": t_stop, "t_max": 1 / (fastest * STEPS_PER_PERIOD)}
    vectors = ["v(ph%d)" % k for k in range(8)] + ["v(%s)" % node for node in SETTLE_NODES]
    wave, = simulate(corner, "ring_settle", [item], vectors, band_changes=[(T_START, target)],
                     bank=0.0)
    edges, more = ring_crossings(wave)
    found = settle_figures(edges, T_START, T_BAND, more)
    found.update({"band_from": band, "band_to": target, "wave": wave})
    return found


# release from standby

def standby_deck(corner, band, vctrl, t_stop, cells=None):
    """The ring deck held in standby from its operating point, released at RELEASE_AT.

    Every other source is the ring deck's own (circuit), with the band and vctrl held.
    """
    vdd = corner.vdd
    lines = circuit(corner, band, [(0.0, vctrl), (t_stop, vctrl)], cells=cells)
    steady = "vrun run 0 %.6g" % vdd
    if lines.count(steady) != 1:
        raise spice.SimError("the ring deck has no steady run source to release")
    lines[lines.index(steady)] = ("vrun run 0 PWL(0 0 %.6e 0 %.6e %.6g)"
                                  % (RELEASE_AT, RELEASE_AT + T_EDGE, vdd))

    # The running snapshot would hold the bank at its running level through the operating
    # point, so it goes, and a nodeset picks the latch state of each stage.
    lines = [line for line in lines if not line.startswith(".ic ")]
    lines.append(".nodeset " + " ".join("v(%s)=%.4g" % (node, vdd if high else 0.0)
                                        for node, high in LATCHED.items()))
    return lines


def read_op(path):
    """Node voltages from ngspice's print all of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimError("no operating point file %s" % path)
    levels = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(?:v\()?([\w.]+)\)?\s*=\s*(\S+)\s*$", line)
        if match is None:
            continue
        try:
            levels[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise spice.SimError("%s: unreadable level %r" % (path, line)) from None
    if not levels:
        raise spice.SimError("%s holds no node voltage" % path)
    return levels


def standby_bank(levels, instance="xring"):
    """The band bank's inner nodes, level lines and vbank from an operating point's levels."""
    names = (["%s.xlevel.vbank" % instance] + ["%s.%s" % (instance, line) for line in BANK_LINES]
             + ["%s.xbank%d.%s" % (instance, node, net) for node in range(8) for net in BANK_NODES])
    absent = [name for name in names if name not in levels]
    if absent:
        raise spice.SimError("the standby operating point lacks %s%s"
                             % (", ".join(absent[:3]), " and more" if len(absent) > 3 else ""))
    return {name: levels[name] for name in names}


def standby_levels(corner, band, vctrl, name="ring_standby"):
    """Levels of the bank of a ring in standby in band at vctrl, from its operating point."""
    lines = standby_deck(corner, band, vctrl, 1e-9)
    lines += [".control", "op", "print all > %s.txt" % name, ".endc"]
    output = corner.folder / (name + ".txt")
    output.unlink(missing_ok=True)
    spice.run(corner, name, "\n".join(lines))
    return standby_bank(read_op(output))


def release(corner, result, name="ring_release"):
    """Release from standby in the band at 4.0 GHz, T_RELEASE long, and its settling."""
    band, vctrl = result["band_4g"], result["vctrl_4g"]
    fastest = float(np.interp(vctrl, *result["bands"][band]))
    t_stop = RELEASE_AT + T_RELEASE
    vectors = ["v(ph%d)" % k for k in range(8)] + ["v(%s)" % node for node in SETTLE_NODES]
    output = corner.folder / (name + ".txt")
    levels = corner.folder / (name + "_op.txt")
    deck = standby_deck(corner, band, vctrl, t_stop)
    t_max = min(1 / (fastest * STEPS_PER_PERIOD), loaded_max_step(corner))

    # a collapsed time step is retried at a shorter largest step, as in the ring decks
    for attempt, scale in enumerate(STEP_SCALES):
        label = name if attempt == 0 else "%s_step%d" % (name, attempt)
        output.unlink(missing_ok=True)
        lines = deck + [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                        "op", "print all > %s" % levels.name, "save %s" % " ".join(vectors),
                        "tran 1p %.6e 0 %.6e" % (t_stop, scale * t_max),
                        "wrdata %s %s" % (output.name, " ".join(vectors)), ".endc"]
        try:
            spice.run(corner, label, "\n".join(lines))
            break
        except spice.SimError:
            if attempt == len(STEP_SCALES) - 1 or not stalled(corner, label):
                raise
            print("%s: the time step collapsed at %.2f of the largest step" % (name, scale),
                  file=sys.stderr)
    wave = spice.read_wrdata(output)
    if wave["time"][-1] < t_stop * (1 - 1e-6):
        raise spice.SimError("%s stopped at %.3g ns" % (name, wave["time"][-1] * 1e9))
    edges, more = ring_crossings(wave)
    found = measure.settle_move(edges, RELEASE_AT, t_stop, SETTLE_PERIODS, SETTLE_AFTER,
                                FINAL_PERIODS, more)
    found.update({"band": band, "wave": wave, "standby": standby_bank(read_op(levels))})
    return found


def report_settling(corner, found):
    rows = settle_table(found)
    lines = ["segment,begin_ns,end_ns,freq_ghz,move_ppm,judged"]
    lines += ["%s,%.4f,%.4f,%.7f,%.2f,%d" % (name, begin * 1e9, end * 1e9, freq * 1e-9, move, judged)
              for name, begin, end, freq, move, judged in rows]
    (corner.folder / "ring_settle.csv").write_text("\n".join(lines) + "\n")

    print("settling: band %d to %d at %.1f ns, release from standby in band %d, windows of %d "
          "periods, %.1f CPU-s" % (found["band_from"], found["band_to"], T_START * 1e9,
                                   found["band_from"], SETTLE_PERIODS, found["cpu_s"]),
          file=sys.stderr)
    for name, begin, end, freq, move, judged in rows:
        print("%-7s %8.3f to %8.3f ns  %.6f GHz  %+9.1f ppm%s"
              % (name, begin * 1e9, end * 1e9, freq * 1e-9, move, "" if judged else "  (settling)"),
              file=sys.stderr)

    # the bank's nodes swing with the ring, so their levels are means over the ns before
    wave = found["wave"]
    for t in (1e-9, SETTLE_AFTER, T_START, T_START + SETTLE_AFTER, T_START + T_BAND):
        grid = np.linspace(t - 1e-9, t, 1001)
        levels = ["%s %.4f V" % (node.split(".")[-1], np.mean(np.interp(grid, wave["time"],
                                                                         wave["v(%s)" % node])))
                  for node in SETTLE_NODES]
        print("bank 0 over the ns to %5.1f ns: %s" % (t * 1e9, ", ".join(levels)), file=sys.stderr)

    # the standby operating point against the running level, and the released bank after it
    standby = found["release"]["standby"]
    print("standby: vbank %.4f V against %.4f V running; %s" % (
        standby["xring.xlevel.vbank"], BANK_SHARE * corner.vdd,
        ", ".join("%s %.4f V" % (node.split(".")[-1], standby[node]) for node in SETTLE_NODES)),
        file=sys.stderr)
    wave = found["release"]["wave"]
    for t in (RELEASE_AT + 1e-9, RELEASE_AT + 5e-9, RELEASE_AT + SETTLE_AFTER, RELEASE_AT + T_RELEASE):
        grid = np.linspace(t - 1e-9, t, 1001)
        levels = ["%s %.4f V" % (node.split(".")[-1], np.mean(np.interp(grid, wave["time"],
                                                                         wave["v(%s)" % node])))
                  for node in SETTLE_NODES]
        print("released bank 0 over the ns to %5.1f ns: %s" % (t * 1e9, ", ".join(levels)),
              file=sys.stderr)


# power and quadrature

def quad_and_power(corner, wave, row):
    """Quadrature error and supply power of ring and clkbuf with loads over one window."""
    t = wave["time"]
    edges = window_edges(ring_edges(wave), row)

    # power over whole ring periods
    ring_power = measure.average_power(t, -wave["i(vddring)"], corner.vdd, edges[0], edges[-1])
    buffer_power = measure.average_power(t, -wave["i(vddbuf)"], corner.vdd, edges[0], edges[-1])
    inside = (t >= edges[0]) & (t <= edges[-1])
    ring_supply = float(np.mean(wave["v(xring.vring)"][inside]))

    clock_edges = []
    for clock in CLOCKS:
        found = measure.crossings(t, wave["v(%s)" % clock], corner.vdd / 2, "rise")
        clock_edges.append(found[(found >= row[3]) & (found <= row[4])])
    quad = measure.quad_error_deg(*clock_edges)
    return {"vctrl": row[1], "freq": measure.frequency(edges), "power": ring_power + buffer_power,
            "ring_power": ring_power, "buffer_power": buffer_power,
            "ring_supply": ring_supply, "quad_error_deg": quad}


def main():
    corner = spice.Corner()
    result = tuning(corner, power_point=True)
    curves = result["bands"]
    fmin = np.array([freq.min() for _, freq in curves])
    fmax = np.array([freq.max() for _, freq in curves])
    point = result["power_point"]
    before = spice.cpu_seconds()
    settled = settling(corner, result)
    settled["release"] = release(corner, result)
    settled["worst"] = worst_segment(settled)
    settled["cpu_s"] = spice.cpu_seconds() - before

    spice.emit("fmin_ghz", fmin.min() * 1e-9)
    spice.emit("fmax_ghz", fmax.max() * 1e-9)
    spice.emit("overlap_pct", measure.band_overlap_pct(fmin, fmax))
    spice.emit("band_4g", result["band_4g"])
    spice.emit("vctrl_4g", result["vctrl_4g"])
    spice.emit("kvco_ghz_per_v", result["kvco_4g"] * 1e-9)
    spice.emit("power_mw_4g", point["power"] * 1e3)
    spice.emit("quad_error_deg", point["quad_error_deg"])
    spice.emit("settle_start_ppm", settled["start"]["ppm"])
    spice.emit("settle_band_ppm", settled["band"]["ppm"])
    spice.emit("settle_release_ppm", settled["release"]["ppm"])
    spice.emit("settle_ppm", settled[settled["worst"]]["ppm"])
    spice.emit("settle_band_to", settled["band_to"])
    spice.emit("cpu_s", spice.cpu_seconds())

    # tuning table for the log, kept off stdout
    for band, (vctrl, freq) in enumerate(curves):
        print("band %2d  %s" % (band, "  ".join("%.3f V %.4f GHz" % (v, f * 1e-9)
                                                for v, f in zip(vctrl, freq))), file=sys.stderr)
    print("at %.4f GHz (vctrl %.4f V): ring %.3f mW, clkbuf with loads %.3f mW, ring supply %.3f V"
          % (point["freq"] * 1e-9, point["vctrl"], point["ring_power"] * 1e3,
             point["buffer_power"] * 1e3, point["ring_supply"]), file=sys.stderr)
    report_settling(corner, settled)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError) as err:
        print("ring bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
