"""Measurements on simulated waveforms and edge times, shared by the benches."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# input checks

def _vector(name, values, least=1):
    if values is None:
        raise MeasureError("%s is missing" % name)
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("%s is not a list of numbers" % name) from None
    if array.ndim != 1:
        raise MeasureError("%s must be one-dimensional" % name)
    if array.size < least:
        raise MeasureError("%s has %d values, needs at least %d" % (name, array.size, least))
    if not np.all(np.isfinite(array)):
        raise MeasureError("%s holds a value that is not finite" % name)
    return array


def _scalar(name, value, positive=False):
    if value is None:
        raise MeasureError("%s is missing" % name)
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError("%s is not a number" % name) from None
    if not math.isfinite(number):
        raise MeasureError("%s is not finite" % name)
    if positive and number <= 0:
        raise MeasureError("%s must be positive, got %g" % (name, number))
    return number


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise MeasureError("%s is not strictly increasing" % name)
    return array


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) > 1:
        raise MeasureError("lengths differ: %s" % ", ".join(
            "%s %d" % item for item in sizes.items()))


def _waveform(t, y, name, time_name="t"):
    t = _increasing(time_name, _vector(time_name, t, 2))
    y = _vector(name, y, 2)
    _same_length(**{time_name: t, name: y})
    return t, y


def _integral_at(t, y, times):
    """Trapezoid integral of y from t[0] to each of times, y linear between samples."""
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    segment = np.clip(np.searchsorted(t, times, side="right") - 1, 0, t.size - 2)
    start = t[segment]
    slope = (y[segment + 1] - y[segment]) / (t[segment + 1] - t[segment])
    end_value = y[segment] + slope * (times - start)
    return cumulative[segment] + (times - start) * (y[segment] + end_value) / 2


# edges and frequency

def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level on the given edge."""
    t, v = _waveform(t, v, "v")
    level = _scalar("level", level)
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be 'rise' or 'fall', got %r" % (edge,))

    # a sample exactly at the level counts as above it
    below = v < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edges):
    """Mean frequency in Hz from rising-edge times."""
    edges = _increasing("edges", _vector("edges", edges, 3))
    return (edges.size - 1) / (edges[-1] - edges[0])


def _fitted_frequency(sequences, t0, t1):
    """Mean over the crossing sequences of the least-squares frequency of each between t0 and t1."""
    found = []
    for edges in sequences:
        inside = edges[(edges >= t0) & (edges <= t1)]
        if inside.size < 3:
            raise MeasureError("%d crossings from %.6g to %.6g s, a fit needs 3" % (inside.size, t0, t1))
        index = np.arange(inside.size) - (inside.size - 1) / 2
        found.append(np.sum(index * index) / np.sum(index * (inside - inside.mean())))
    return float(np.mean(found))


def window_frequencies(edges, start, end, periods, more=()):
    """Frequency over consecutive windows of whole periods between start and end.

    The windows begin at the first edge at or after start and each spans periods periods of
    edges; a part window at the end is dropped. A window's frequency is the least-squares
    slope of its crossing times against their count, averaged over edges and the sequences in
    more (other crossings of the same ring). Returns the windows' begin and end times and
    their frequencies.
    """
    edges = _increasing("edges", _vector("edges", edges, 2))
    if more is None:
        raise MeasureError("more is missing")
    sequences = [edges] + [_increasing("more[%d]" % k, _vector("more[%d]" % k, values, 2))
                           for k, values in enumerate(more)]
    start = _scalar("start", start)
    end = _scalar("end", end)
    periods = _count("periods", periods, 2)
    if end <= start:
        raise MeasureError("segment end %.6g s is not after its start %.6g s" % (end, start))

    inside = edges[(edges >= start) & (edges <= end)]
    count = (inside.size - 1) // periods
    if count < 1:
        raise MeasureError("%d edges from %.6g to %.6g s fill no window of %d periods"
                           % (inside.size, start, end, periods))
    bounds = inside[:count * periods + 1:periods]
    freq = np.array([_fitted_frequency(sequences, t0, t1) for t0, t1 in zip(bounds[:-1], bounds[1:])])
    return bounds[:-1], bounds[1:], freq


def settle_move(edges, start, end, periods, settle_after, final_periods, more=()):
    """Worst frequency move in ppm of a segment, over windows that begin settle_after or more
    after its start, against the frequency over its last final_periods periods.

    ppm is the magnitude and signed_ppm keeps the sign (positive: faster than the final
    frequency); the table (begin, end, freq, move_ppm, judged) covers every window.
    """
    start = _scalar("start", start)
    end = _scalar("end", end)
    settle_after = _scalar("settle_after", settle_after, positive=True)
    final_periods = _count("final_periods", final_periods, 2)
    begin, finish, freq = window_frequencies(edges, start, end, periods, more)

    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= end)]
    if inside.size < final_periods + 1:
        raise MeasureError("%d edges in the segment, its final frequency needs %d"
                           % (inside.size, final_periods + 1))
    tail = inside[-final_periods - 1:]
    if tail[0] < start + settle_after:
        raise MeasureError("segment of %.6g s is shorter than %.6g s of settling and %d final periods"
                           % (end - start, settle_after, final_periods))
    sequences = [edges] + [np.asarray(values, dtype=float) for values in more]
    f_final = _fitted_frequency(sequences, tail[0], tail[-1])

    move = 1e6 * (freq / f_final - 1)
    judged = begin >= start + settle_after
    if not np.any(judged):
        raise MeasureError("no window of %d periods begins %.6g s or more after %.6g s"
                           % (periods, settle_after, start))
    worst = np.flatnonzero(judged)[np.argmax(np.abs(move[judged]))]
    return {"ppm": float(abs(move[worst])), "signed_ppm": float(move[worst]),
            "at": float(begin[worst]), "f_final": float(f_final),
            "begin": begin, "end": finish, "freq": freq, "move_ppm": move, "judged": judged}


def band_overlap_pct(fmin, fmax):
    """Least overlap of adjacent bands as a percent of the step between their centres.

    Bands are given in band-code order. A gap between two bands gives a negative figure.
    """
    fmin = _vector("fmin", fmin, 2)
    fmax = _vector("fmax", fmax, 2)
    _same_length(fmin=fmin, fmax=fmax)
    if np.any(fmax <= fmin):
        raise MeasureError("a band has fmax at or below its fmin")

    overlap = np.minimum(fmax[:-1], fmax[1:]) - np.maximum(fmin[:-1], fmin[1:])
    centre = (fmin + fmax) / 2
    step = np.abs(np.diff(centre))
    if np.any(step == 0):
        raise MeasureError("two adjacent bands have the same centre")
    return float(np.min(100 * overlap / step))


def kvco_at(vctrl, freq, f_target):
    """Slope in Hz/V of a monotonic tuning curve where it passes f_target.

    Each chord between neighbouring points stands at its midpoint, and the slope is interpolated
    linearly between them to the vctrl where the points cross f_target. The chord that holds the
    target would jump as the target crosses a point: at ff fine points 20 mV apart differ by
    about 38 MHz, and a shift of 0.8 MHz in one of them moved that chord by a fifth.
    """
    vctrl = _vector("vctrl", vctrl, 2)
    freq = _vector("freq", freq, 2)
    _same_length(vctrl=vctrl, freq=freq)
    f_target = _scalar("f_target", f_target, positive=True)

    order = np.argsort(vctrl)
    vctrl, freq = vctrl[order], freq[order]
    if np.any(np.diff(vctrl) == 0):
        raise MeasureError("vctrl repeats a value")
    step = np.diff(freq)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("tuning curve is not monotonic")
    if not freq.min() <= f_target <= freq.max():
        raise MeasureError("f_target %.6g Hz is outside the curve (%.6g to %.6g Hz)"
                           % (f_target, freq.min(), freq.max()))

    rising = freq if step[0] > 0 else freq[::-1]
    crossing = np.interp(f_target, rising, vctrl if step[0] > 0 else vctrl[::-1])
    chords = step / np.diff(vctrl)
    slope = float(np.interp(crossing, (vctrl[1:] + vctrl[:-1]) / 2, chords))
    return slope


# detector

def charge_per_cycle(t, i, edges):
    """Charge of current i over each interval between successive edges."""
    t, i = _waveform(t, i, "i")
    edges = _increasing("edges", _vector("edges", edges, 2))
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError("edges run outside the waveform (%.6g to %.6g s)" % (t[0], t[-1]))
    return np.diff(_integral_at(t, i, edges))


def linear_gain(x, y, half_span):
    """Least-squares slope of y against x over the points with |x| <= half_span."""
    x = _vector("x", x, 3)
    y = _vector("y", y, 3)
    _same_length(x=x, y=y)
    half_span = _scalar("half_span", half_span, positive=True)

    inside = np.abs(x) <= half_span
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than 3 points within +-%g" % half_span)
    x, y = x[inside], y[inside]
    spread = x - x.mean()
    if not np.any(spread):
        raise MeasureError("all points share one x")
    return float(np.sum(spread * (y - y.mean())) / np.sum(spread ** 2))


# loop phase and lock

def _wrap(values, centre, period):
    """Shift values by whole periods into (centre - period/2, centre + period/2]."""
    return values - period * np.ceil((values - centre) / period - 0.5)


def phase_offsets(ref_edges, ring_edges, period):
    """Time from each reference edge to its nearest ring rising edge (positive: ring late)."""
    ref_edges = _increasing("ref_edges", _vector("ref_edges", ref_edges, 1))
    ring_edges = _increasing("ring_edges", _vector("ring_edges", ring_edges, 2))
    period = _scalar("period", period, positive=True)
    if ref_edges[0] < ring_edges[0] - period / 2 or ref_edges[-1] > ring_edges[-1] + period / 2:
        raise MeasureError("ring edges do not span the reference edges")

    after = np.clip(np.searchsorted(ring_edges, ref_edges), 1, ring_edges.size - 1)
    late = ring_edges[after] - ref_edges
    early = ring_edges[after - 1] - ref_edges
    offsets = np.where(np.abs(early) <= np.abs(late), early, late)

    # centre on the circular mean first, so that an even split across the
    # period boundary cannot put the median half a period off
    angle = np.angle(np.mean(np.exp(2j * np.pi * offsets / period)))
    offsets = _wrap(offsets, period * angle / (2 * np.pi), period)
    return _wrap(offsets, np.median(offsets), period)


def lock_status(errors, window=20, tol=2e-12, drift_tol=1e-12):
    """Lock judged on the last window of sampled phase errors.

    Locked means every error of the window lies within tol of the window's mean, and a
    straight line fitted to the window moves less than drift_tol over it. The drift is the
    fitted slope times the window length in cycles, so 1 ps over 20 reference cycles of
    4 ns is about 12 ppm at any ring frequency.
    """
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 3:
        raise MeasureError("window must be an integer of at least 3")
    errors = _vector("errors", errors, window)
    tol = _scalar("tol", tol, positive=True)
    drift_tol = _scalar("drift_tol", drift_tol, positive=True)

    last = errors[-window:]
    hold_error = float(np.max(np.abs(last - last.mean())))
    cycles = np.arange(window) - (window - 1) / 2
    slope = float(np.sum(cycles * (last - last.mean())) / np.sum(cycles ** 2))
    drift = slope * window
    locked = hold_error < tol and abs(drift) < drift_tol
    return {"locked": bool(locked), "hold_error": hold_error, "drift": drift,
            "mean": float(last.mean())}


def settle_time(times, errors, final, tol):
    """Sample time from which every later error stays within tol of final."""
    times, errors = _waveform(times, errors, "errors", "times")
    final = _scalar("final", final)
    tol = _scalar("tol", tol, positive=True)

    outside = np.flatnonzero(np.abs(errors - final) > tol)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        raise MeasureError("error never settles within %g of %g" % (tol, final))
    return float(times[outside[-1] + 1])


# quadrature and power

def quad_spacings_deg(edges_i, edges_q, edges_ib, edges_qb):
    """Mean spacings in degrees of I to Q, Q to Ib, Ib to Qb and Qb to I, on the I period."""
    names = ("edges_i", "edges_q", "edges_ib", "edges_qb")
    edges = [_increasing(name, _vector(name, values, 2))
             for name, values in zip(names, (edges_i, edges_q, edges_ib, edges_qb))]
    period = (edges[0][-1] - edges[0][0]) / (edges[0].size - 1)

    spacings = []
    for k in range(4):
        source, target = edges[k], edges[(k + 1) % 4]
        after = np.searchsorted(target, source, side="right")
        valid = after < target.size
        if not np.any(valid):
            raise MeasureError("no %s edge follows an %s edge" % (names[(k + 1) % 4], names[k]))
        spacing = target[after[valid]] - source[valid]
        # a spacing beyond 405 degrees means an edge is missing from the target
        if np.any(spacing > 1.125 * period):
            raise MeasureError("%s misses an edge after %s" % (names[(k + 1) % 4], names[k]))
        spacings.append(360 * spacing.mean() / period)
    return np.array(spacings)


def quad_error_deg(edges_i, edges_q, edges_ib, edges_qb):
    """Worst deviation from 90 degrees of the spacings I to Q, Q to Ib, Ib to Qb and Qb to I."""
    return worst_quad_error([quad_spacings_deg(edges_i, edges_q, edges_ib, edges_qb)])


def worst_quad_error(spacings):
    """Worst deviation from 90 degrees over rows of four spacings (one row a draw)."""
    if spacings is None:
        raise MeasureError("spacings are missing")
    try:
        table = np.asarray(spacings, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("spacings are not rows of numbers") from None
    if table.ndim != 2 or table.shape[0] < 1 or table.shape[1] != 4:
        raise MeasureError("spacings must be rows of four, got shape %s" % (table.shape,))
    if not np.all(np.isfinite(table)):
        raise MeasureError("spacings hold a value that is not finite")
    return float(np.max(np.abs(table - 90)))


def average_power(t, i, v, t0, t1):
    """Mean of v*i in watts over [t0, t1], with i the current that the supply delivers."""
    t, i = _waveform(t, i, "i")
    if np.ndim(v) == 0:
        v = np.full(t.size, _scalar("v", v))
    else:
        v = _vector("v", v, 2)
        _same_length(t=t, v=v)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("window %.6g to %.6g s is not inside the waveform" % (t0, t1))

    energy = np.diff(_integral_at(t, v * i, np.array([t0, t1])))[0]
    power = energy / (t1 - t0)
    # a supply that on average takes power back means the current sign is swapped
    if power < 0:
        raise MeasureError("negative supply power %.6g W: current sign swapped" % power)
    return float(power)


# reference spur

# A phase amplitude below this reads as this, so that a clean run still gives a finite dBc
PHASE_FLOOR = 1e-12


def _count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < least:
        raise MeasureError("%s must be an integer of at least %d, got %r" % (name, least, value))
    return int(value)


def _trend_check(trend, cycles):
    trend = _count("trend", trend, 0)
    if trend >= cycles:
        raise MeasureError("a trend of degree %d needs more than %d reference cycles" % (trend, cycles))
    return trend


def _cycle_trend(x, means, basis_means, trend):
    """The polynomial in x of degree trend whose mean over each reference cycle fits means."""
    basis = basis_means[:, :trend + 1]
    coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
    return np.polynomial.polynomial.polyval(x, coefficients)


def phase_spur(edges, t_ref, cycles, harmonics=3, trend=3):
    """Phase modulation of a ring at the reference frequency and its harmonics, from its edges.

    edges are the ring's rising crossings over exactly cycles reference periods, the edge that
    closes the window included, so they hold N * cycles + 1 times. The mean period is taken
    from the first and the last edge, which removes a steady frequency error and leaves a
    periodic modulation whole. What is left of the lock transient is taken out by a polynomial
    of degree trend whose mean over each reference cycle matches the residual's. Every
    harmonic of the reference averages to zero over a cycle, so that polynomial takes none of
    the modulation. The residual of each edge is turned into ring phase and resolved by a DFT
    over the window, and each sideband of narrow-band phase modulation with amplitude beta
    (rad) lies 20 log10(beta / 2) below the carrier.
    """
    edges = _increasing("edges", _vector("edges", edges, 2))
    t_ref = _scalar("t_ref", t_ref, positive=True)
    cycles = _count("cycles", cycles, 2)
    harmonics = _count("harmonics", harmonics, 1)
    trend = _trend_check(trend, cycles)

    count = edges.size - 1
    if count % cycles:
        raise MeasureError("%d ring periods do not split into %d reference cycles" % (count, cycles))
    per_cycle = count // cycles
    if per_cycle < 2 * harmonics + 2:
        raise MeasureError("%d ring edges a reference cycle cannot resolve %d harmonics"
                           % (per_cycle, harmonics))
    period = (edges[-1] - edges[0]) / count
    # a window that is not whole reference cycles means a missing edge or a loop out of lock
    if abs(edges[-1] - edges[0] - cycles * t_ref) > period / 2:
        raise MeasureError("edges span %.6g s, not %d reference cycles of %.6g s"
                           % (edges[-1] - edges[0], cycles, t_ref))

    residual = edges[:-1] - edges[0] - period * np.arange(count)
    x = np.arange(count) / count
    basis_means = np.stack([(x ** p).reshape(cycles, per_cycle).mean(axis=1)
                            for p in range(trend + 1)], axis=1)
    residual = residual - _cycle_trend(x, residual.reshape(cycles, per_cycle).mean(axis=1),
                                       basis_means, trend)

    phase = -2 * np.pi * residual / period
    spectrum = np.fft.rfft(phase) * 2 / count
    beta = np.abs(spectrum[cycles * np.arange(1, harmonics + 1)])
    dbc = 20 * np.log10(np.maximum(beta, PHASE_FLOOR) / 2)
    return {"spur_dbc": float(dbc[0]), "harmonics_dbc": [float(x) for x in dbc],
            "phase_rad": [float(x) for x in beta], "ring_per_cycle": per_cycle,
            "period": float(period), "residual": residual}


def tone_amplitudes(t, v, t0, t_ref, cycles, harmonics=1, trend=3):
    """Amplitude of v at each harmonic of 1/t_ref over cycles reference periods from t0.

    The straight line through v at both ends of the window and the polynomial trend are
    removed first, as in phase_spur, with the cycle means taken as integrals. The waveform is
    taken as linear between its samples, and the window must hold at least 16 samples a
    reference cycle.
    """
    t, v = _waveform(t, v, "v")
    t0 = _scalar("t0", t0)
    t_ref = _scalar("t_ref", t_ref, positive=True)
    cycles = _count("cycles", cycles, 2)
    harmonics = _count("harmonics", harmonics, 1)
    trend = _trend_check(trend, cycles)
    t1 = t0 + cycles * t_ref
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("window %.6g to %.6g s is not inside the waveform" % (t0, t1))

    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 16 * cycles:
        raise MeasureError("%d samples are too few for %d reference cycles"
                           % (np.count_nonzero(inside), cycles))
    ends = np.interp([t0, t1], t, v)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([ends[0]], v[inside], [ends[1]]))
    values = values - ends[0] - (ends[1] - ends[0]) * (times - t0) / (t1 - t0)

    bounds = t0 + t_ref * np.arange(cycles + 1)
    means = np.diff(_integral_at(times, values, bounds)) / t_ref
    low, high = np.arange(cycles) / cycles, np.arange(1, cycles + 1) / cycles
    basis_means = np.stack([(high ** (p + 1) - low ** (p + 1)) * cycles / (p + 1)
                            for p in range(trend + 1)], axis=1)
    values = values - _cycle_trend((times - t0) / (t1 - t0), means, basis_means, trend)

    amplitudes = []
    for h in range(1, harmonics + 1):
        rotation = np.exp(-2j * np.pi * h * (times - t0) / t_ref)
        product = values * rotation
        integral = np.sum(np.diff(times) * (product[1:] + product[:-1]) / 2)
        amplitudes.append(float(2 * abs(integral) / (t1 - t0)))
    return amplitudes
