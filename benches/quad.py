"""Quadrature of the ring and clock buffer at 4.5 GHz over threshold-mismatch draws."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_TARGET = 4.5e9

# The kit's BSIM-CMG takes delvtrand per instance. A draw of +15 mV lowers |Vth| by 15 mV in
# nmos and pmos alike.
SIGMA_V = 0.015
SEEDS = tuple(range(4501, 4521))
DRAWN_CELLS = ("ring", "clkbuf") + ring.LOAD_CELLS

# Each draw first runs short to find its own frequency, then runs again at the vctrl that
# puts it at 4.5 GHz, as the loop would. Both start from the ring bench's running snapshot.
# The short run reads the frequency while the ring supply still settles, so its reading is
# scaled by the ratio that the nominal ring shows between the two runs.
SETTLE_PERIODS = 4
WINDOW_PERIODS = 3
FREQ_SETTLE_PERIODS = 2
FREQ_WINDOW_PERIODS = 3
STEPS_PER_PERIOD = 50
TUNE_TRIES = 3
FREQ_TOL = 0.005
VCTRL_SPAN = (0.1, 0.5)

# schedule calibration on bands 0 and 20, which bracket 4.5 GHz at every corner and run
# faster than band 31
CALIBRATION = {0: (0.35e-9, 0.1e-9), 20: (1.0e-9, 0.2e-9)}

# make quad-device sets QUAD_MISMATCH=device for one draw per drawn device. Its figures carry
# other names, so the quadrature rows find nothing if the variable ever reaches a CI run.
MISMATCH_VARIABLE = "QUAD_MISMATCH"
MISMATCH_MODES = ("instance", "device")
DEVICE_SUMMARY = "quad_device.txt"

# every load cell itself, in Gear because trap stops on the slip detector's flip-flops
DECK = {"whole": True, "method": "gear"}


class NetlistError(ValueError):
    pass


# mismatch netlists

def statements(text):
    """Netlist statements with continuation lines joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation line before any statement")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_subckts(text):
    """Subcircuits of a netlist by lower-case name: (name, header words, body statements)."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError("subcircuit %s opens inside %s" % (words[1], current[0]))
            if len(words) < 2:
                raise NetlistError("unnamed .subckt")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            found[current[0].lower()] = current
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError("subcircuit %s has no .ends" % current[0])
    return found


def instance_cell(words):
    """The subcircuit an X line places: its last word that is no parameter."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise NetlistError("instance %s names no subcircuit" % words[0])
    return names[-1]


def name_stem(name):
    """An instance name without its final index, a number or one letter (Nfp5a, Nin_i_p0)."""
    match = re.fullmatch(r"(.+?)(\d+|[a-z])", name, re.IGNORECASE)
    return match.group(1).lower() if match else name.lower()


def parallel_key(words):
    """Gate, bulk, the unordered drain and source, model and size of a transistor line."""
    if len(words) < 6:
        raise NetlistError("transistor line %s is short" % " ".join(words))
    drain, gate, source, bulk, model = (w.lower() for w in words[1:6])
    sizes = tuple(sorted(w.lower() for w in words[6:] if "=" in w))
    return gate, bulk, frozenset((drain, source)), model, sizes


def drawn_devices(body, path):
    """The drawn device of each transistor in a subcircuit body, as its first instance's name.

    A device split into instances is drawn as transistors of one model and size wired in
    parallel, whose names differ only in a final index. Parallel instances whose names share
    no stem cannot be told apart from two devices that happen to be parallel, so they fail.
    """
    groups, leaders = {}, {}
    for line in body:
        words = line.split(" $")[0].split()
        if words[0][0].lower() != "n":
            continue
        if words[0].lower() in leaders:
            raise NetlistError("%s.%s is placed twice" % (path, words[0]))
        group = groups.setdefault(parallel_key(words), [])
        if group and name_stem(group[0]) != name_stem(words[0]):
            raise NetlistError("%s: %s and %s are wired in parallel at one size but their names share "
                               "no stem, so they cannot be grouped into drawn devices"
                               % (path, group[0], words[0]))
        group.append(words[0])
        leaders[words[0].lower()] = group[0]
    return leaders


def split_count(words, path):
    """The m of a device line as a whole count, and the line's words without it."""
    count, rest = 1, []
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or key.lower() != "m":
            rest.append(word)
            continue
        try:
            count = float(value)
        except ValueError:
            raise NetlistError("%s.%s has m=%s" % (path, words[0], value)) from None
        if count != int(count) or count < 1:
            raise NetlistError("%s.%s has m=%s, which is no whole count" % (path, words[0], value))
        count = int(count)
    return count, rest


def expanded(body, path):
    """Body lines with every m = k transistor written as k instances, m removed.

    The instances of an inverter's split pmos and nmos (consecutive lines with one gate and
    drain) are interleaved row by row, pmos first, the order in which the flat ring placed its
    split instances, so a seed gives the same instance the same offset as before the redraw.
    """
    rows, out = [], []

    def flush():
        depth = max((count for _, count in rows), default=0)
        for row in range(depth):
            for words, count in rows:
                if row < count:
                    out.append(" ".join(["%s_%d" % (words[0], row)] + words[1:]))
        rows.clear()

    for line in body:
        drawn = line.split()
        count, words = split_count(drawn, path)
        kind = words[0][0].lower()
        if kind == "x" and count > 1:
            raise NetlistError("%s.%s places copies with m; draw them as instances" % (path, words[0]))
        if kind != "n" or count == 1:
            flush()
            out.append(" ".join(words if kind == "n" else drawn))
            continue
        if len(words) < 6:
            raise NetlistError("transistor line %s is short" % " ".join(words))
        if rows and (rows[0][0][1], rows[0][0][2]) != (words[1], words[2]):
            flush()
        rows.append((words, count))
    flush()
    return out


def drawn_copy(subckts, cell, suffix, rng, sigma, out, offsets, path, per_device=False):
    """Copy of cell and its children under new names, every transistor with its own delvtrand.

    Offsets are drawn in netlist order, depth first, so a seed always gives the same draw.
    A device drawn with m = k stands for k instances: each draws its own offset, or with
    per_device the device keeps its m and draws once, like the instances of a drawn device
    split by name. offsets then holds one entry for each drawn device.
    """
    try:
        name, header, body = subckts[cell.lower()]
    except KeyError:
        raise NetlistError("no subcircuit %s in the netlist" % cell) from None
    copy = "%s_%s" % (name, suffix)
    # the kit's lines carry $-comments of their layout positions
    body = [line.split(" $")[0] for line in body]
    for line in body:
        words = line.split()
        if words[0][0].lower() == "n" and any(w.lower().startswith("delvtrand") for w in words):
            raise NetlistError("%s.%s already sets delvtrand" % (path, words[0]))
    if per_device:
        # m stays on the line, but it must still be a whole count
        for line in body:
            words = line.split()
            if split_count(words, path)[0] > 1 and words[0][0].lower() == "x":
                raise NetlistError("%s.%s places copies with m; draw them as instances" % (path, words[0]))
    else:
        body = expanded(body, path)
    leaders = drawn_devices(body, path) if per_device else {}
    shared = {}
    lines = [".subckt %s %s" % (copy, " ".join(header))]
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "m":
            raise NetlistError("%s.%s is an M device; BSIM-CMG needs N" % (path, words[0]))
        if kind == "n":
            leader = leaders.get(words[0].lower())
            if leader in shared:
                offset = shared[leader]
            else:
                offset = float(rng.normal(0.0, sigma))
                offsets.append(("%s.%s" % (path, words[0]), offset))
                if leader is not None:
                    shared[leader] = offset
            words.append("delvtrand=%.6g" % offset)
        elif kind == "x":
            child = instance_cell(words)
            if child.lower() not in subckts:
                raise NetlistError("%s.%s places %s, which the netlist does not hold"
                                   % (path, words[0], child))
            child_copy = drawn_copy(subckts, child, "%s_%s" % (suffix, words[0]), rng, sigma,
                                    out, offsets, "%s.%s" % (path, words[0]), per_device)
            index = len(words) - 1 - words[::-1].index(child)
            words[index] = child_copy
        lines.append(" ".join(words))
    lines.append(".ends %s" % copy)
    out.append("\n".join(lines))
    return copy


def drawn_library(netlist_text, cells, seed, sigma, per_device=False):
    """Mismatch copies of the cells for one draw: library text, cell map and offsets."""
    subckts = read_subckts(netlist_text)
    rng = np.random.default_rng(seed)
    out, offsets, names = [], [], {}
    for cell in cells:
        names[cell] = drawn_copy(subckts, cell, "d%d" % seed, rng, sigma, out, offsets, "x" + cell,
                                 per_device)
    if not offsets:
        raise NetlistError("no transistor in %s" % ", ".join(cells))
    return "\n".join(out), names, offsets


# decks

def run_draw(corner, name, band, vctrl, cells=None, library=None,
             settle=SETTLE_PERIODS, window=WINDOW_PERIODS):
    """Ring frequency and the four clock spacings in degrees over the window.

    The ring runs at a fixed vctrl with the clock buffer and the loop's loads, from the ring
    bench's running snapshot.
    """
    if not VCTRL_SPAN[0] <= vctrl <= VCTRL_SPAN[1]:
        raise measure.MeasureError("%s: vctrl %.3f V is outside %.2f to %.2f V"
                                   % (name, vctrl, VCTRL_SPAN[0], VCTRL_SPAN[1]))
    period = 1 / F_TARGET
    item = {"band": band, "pairs": [(0.0, vctrl)],
            "t_stop": (settle + window + 1) * period,
            "t_max": period / STEPS_PER_PERIOD}
    vectors = ["v(ph0)", "v(ph4)"] + ["v(%s)" % clock for clock in ring.CLOCKS]
    wave = ring.simulate(corner, name, [item], vectors, cells=cells, include=library, **DECK)[0]
    return spacings_of(wave, corner.vdd, settle * period)


def run_at_target(corner, name, band, vctrl, kvco, cells=None, library=None, settling=1.0):
    """A short run for the frequency, then the spacings at the vctrl that gives F_TARGET.

    settling is the ratio of the full run's frequency to the short run's; the short run's
    own ratio comes back for the nominal ring to hand to the draws.
    """
    first, _ = run_draw(corner, name + "_f", band, vctrl, cells, library,
                        FREQ_SETTLE_PERIODS, FREQ_WINDOW_PERIODS)
    vctrl += (F_TARGET - settling * first) / kvco
    freq, spacing = run_draw(corner, name, band, vctrl, cells, library)
    return freq, spacing, vctrl, first


def spacings_of(wave, vdd, t_window):
    t = wave["time"]
    ring_edges = measure.crossings(t, wave["v(ph0)"] - wave["v(ph4)"], 0.0, "rise")
    ring_edges = ring_edges[ring_edges >= t_window]
    if ring_edges.size < 3:
        raise spice.SimError("the ring does not run after %.3g ns" % (t_window * 1e9))
    clock_edges = []
    for clock in ring.CLOCKS:
        edges = measure.crossings(t, wave["v(%s)" % clock], vdd / 2, "rise")
        edges = edges[edges >= t_window]
        if edges.size < 3:
            raise spice.SimError("%s has %d edges after settling" % (clock, edges.size))
        clock_edges.append(edges)
    # every clock gets the same whole number of periods, from its first edge in the window
    count = min(edges.size for edges in clock_edges) - 1
    clock_edges = [edges[:count + 1] for edges in clock_edges]
    return measure.frequency(ring_edges), measure.quad_spacings_deg(*clock_edges)


# tuning at 4.5 GHz

def nearest_band(calibration, f_target):
    """The band whose interpolated period at mid vctrl lies nearest the target period."""
    best = None
    for band in range(ring.BANDS):
        periods, _ = ring.estimate_periods(calibration, band)
        middle = np.interp(ring.VCTRL_MID, ring.VCTRL, sorted(periods) if band % 2 else periods)
        miss = abs(middle / ring.MARGIN - 1 / f_target)
        if best is None or miss < best[1]:
            best = (band, miss)
    return best[0]


def band_nearest_mid(start, curve, f_target, tries=TUNE_TRIES):
    """The band that holds f_target nearest the middle of vctrl, as band search keeps it, and its
    curve, walking from start.

    curve(band) gives (vctrl, freq) of one band. The bank is segmented, so start, which is
    interpolated between bands 0 and 31, may hold f_target only at the end of its range;
    the neighbour on the side of the middle is measured as well, and the nearer one kept.
    """
    curves = {}

    def measured(band):
        if not 0 <= band < ring.BANDS:
            raise measure.MeasureError("no band reaches %.3g GHz" % (f_target * 1e-9))
        if band not in curves:
            curves[band] = curve(band)
        return curves[band]

    band = start
    for _ in range(2 * tries):
        vctrl, freq = measured(band)
        if max(freq) < f_target:
            band -= 1
            continue
        if min(freq) > f_target:
            band += 1
            continue
        # a higher code is a slower ring, which reaches f_target at a lower vctrl
        v = ring.vctrl_at(vctrl, freq, f_target)
        other = band + 1 if v > ring.VCTRL_MID else band - 1
        if 0 <= other < ring.BANDS:
            measured(other)
        holding = {code: ring.vctrl_at(*points, f_target) for code, points in curves.items()
                   if min(points[1]) <= f_target <= max(points[1])}
        best = min(holding, key=lambda code: (abs(holding[code] - ring.VCTRL_MID), code))
        if best == band:
            return band, curves[band]
        band = best
    raise measure.MeasureError("no band holds %.3g GHz near mid vctrl after %d bands"
                               % (f_target * 1e-9, len(curves)))


def tune(corner):
    """Band, vctrl and Kvco that put the mismatch-free ring near F_TARGET."""
    jobs = []
    for band, (slowest, fastest) in CALIBRATION.items():
        points = [(band, ring.VCTRL[0]), (band, ring.VCTRL[-1])]
        jobs.append(ring.job(points, [ring.MARGIN * slowest] * 2, fastest))
    found, _ = ring.sweep(corner, "quad_calibrate", jobs, **DECK)
    calibration = {band: {v: 1 / found[(band, v)] for v in (ring.VCTRL[0], ring.VCTRL[-1])}
                   for band in CALIBRATION}

    def curve(band):
        periods, fastest = ring.estimate_periods(calibration, band)
        found, _ = ring.sweep(corner, "quad_band%d" % band,
                              [ring.job(ring.band_points(band), periods, fastest)], **DECK)
        return np.array(ring.VCTRL), np.array([found[(band, v)] for v in ring.VCTRL])

    band, (_, freq) = band_nearest_mid(nearest_band(calibration, F_TARGET), curve, F_TARGET)

    # cubic through the band's points, with the secant step on the draw deck in main
    vctrl = ring.cubic_root(np.array(ring.VCTRL), freq, F_TARGET)
    kvco = measure.kvco_at(np.array(ring.VCTRL), freq, F_TARGET)
    return band, vctrl, kvco


# results

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["draw", "seed", "freq_ghz", "vctrl", "i_to_q", "q_to_ib", "ib_to_qb",
                         "qb_to_i", "worst_error_deg"])
        for row in rows:
            writer.writerow(row)


def summary(spacings):
    """Worst and mean error, and the sigma of one spacing over all spacings and draws."""
    table = np.asarray(spacings, dtype=float)
    worst = measure.worst_quad_error(table)
    errors = np.abs(table - 90)
    return {"worst": worst, "mean": float(errors.mean()),
            "sigma": float(np.std(table - 90, ddof=1)) if table.size > 1 else 0.0}


def mismatch_mode(environ):
    mode = environ.get(MISMATCH_VARIABLE, "instance").strip().lower() or "instance"
    if mode not in MISMATCH_MODES:
        raise NetlistError("%s=%s: the mismatch mode is one of %s"
                           % (MISMATCH_VARIABLE, environ[MISMATCH_VARIABLE], ", ".join(MISMATCH_MODES)))
    return mode


def main():
    per_device = mismatch_mode(os.environ) == "device"
    corner = spice.Corner()
    band, guess, kvco = tune(corner)
    f_nominal, nominal, vctrl, f_short = run_at_target(corner, "quad_nominal", band, guess, kvco)
    settling = f_nominal / (f_short + (vctrl - guess) * kvco)
    if abs(f_nominal / F_TARGET - 1) > FREQ_TOL / 2:
        f_nominal, nominal, vctrl, _ = run_at_target(corner, "quad_nominal_again", band, vctrl, kvco,
                                                     settling=settling)
    print("band %d, vctrl %.4f V (cubic %.4f V), Kvco %.3f GHz/V" % (band, vctrl, guess, kvco * 1e-9),
          file=sys.stderr)
    print("nominal: %.4f GHz, spacings %s" % (f_nominal * 1e-9, np.round(nominal, 3)), file=sys.stderr)
    if abs(f_nominal / F_TARGET - 1) > FREQ_TOL:
        raise measure.MeasureError("the nominal ring runs at %.4f GHz after the secant step"
                                   % (f_nominal * 1e-9))

    netlist_text = corner.netlist.read_text()
    rows, spacings, freqs, devices = [], [], [], None
    for number, seed in enumerate(SEEDS):
        text, cells, offsets = drawn_library(netlist_text, DRAWN_CELLS, seed, SIGMA_V, per_device)
        if devices is None:
            devices = len(offsets)
        elif len(offsets) != devices:
            raise spice.SimError("draw %d holds %d transistors, the first %d" % (number, len(offsets), devices))
        library = corner.folder / ("quad_draw%d.lib" % number)
        library.write_text(text + "\n")
        freq, spacing, vctrl_draw, _ = run_at_target(corner, "quad_draw%d" % number, band, vctrl,
                                                     kvco, cells, library, settling)
        spacings.append(spacing)
        freqs.append(freq)
        rows.append([number, seed, "%.5f" % (freq * 1e-9), "%.4f" % vctrl_draw]
                    + ["%.4f" % value for value in spacing]
                    + ["%.4f" % np.max(np.abs(spacing - 90))])
        print("draw %2d (seed %d): %.4f GHz at %.4f V, spacings %s"
              % (number, seed, freq * 1e-9, vctrl_draw, np.round(spacing, 3)), file=sys.stderr)
    write_csv(corner.folder / "quad_draws.csv", rows)

    result = summary(spacings)
    sampled = np.array([offset for _, offset in offsets])
    print("%d %s a draw; last draw's offsets: mean %.2f mV, sigma %.2f mV"
          % (devices, "drawn devices" if per_device else "transistors", sampled.mean() * 1e3,
             sampled.std() * 1e3), file=sys.stderr)
    if per_device:
        emit_per_device(corner, result, nominal, freqs, band, vctrl, devices, text.count("delvtrand="))
        return
    spice.emit("error_deg", result["worst"])
    spice.emit("draws", len(spacings))
    spice.emit("sigma_mv", SIGMA_V * 1e3)
    spice.emit("mean_error_deg", result["mean"])
    spice.emit("spacing_sigma_deg", result["sigma"])
    spice.emit("nominal_error_deg", measure.worst_quad_error([nominal]))
    spice.emit("freq_error_pct", 100 * np.max(np.abs(np.array(freqs) / F_TARGET - 1)))
    spice.emit("band", band)
    spice.emit("vctrl", vctrl)
    spice.emit("transistors", devices)
    spice.emit("cpu_s", spice.cpu_seconds())


def emit_per_device(corner, result, nominal, freqs, band, vctrl, devices, transistors):
    """Figures of the per-device mode, printed and kept in DEVICE_SUMMARY for make quad-device."""
    figures = [("device_error_deg", result["worst"]),
               ("device_draws", len(freqs)),
               ("device_sigma_mv", SIGMA_V * 1e3),
               ("device_mean_error_deg", result["mean"]),
               ("device_spacing_sigma_deg", result["sigma"]),
               ("nominal_error_deg", measure.worst_quad_error([nominal])),
               ("freq_error_pct", 100 * np.max(np.abs(np.array(freqs) / F_TARGET - 1))),
               ("band", band),
               ("vctrl", vctrl),
               ("drawn_devices", devices),
               ("transistors", transistors),
               ("cpu_s", spice.cpu_seconds())]
    for name, value in figures:
        spice.emit(name, value)
    lines = ["%s = %.6g" % (name, value) for name, value in figures]
    (corner.folder / DEVICE_SUMMARY).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, NetlistError) as err:
        print("quad bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
