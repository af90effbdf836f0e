"""Ring period model 1/f = a(v) + b(v) * code[band], fitted to the measured tuning curves."""

import math
import numbers

import numpy as np

ORDER = 3
VREF = 0.30
VMIN, VMAX = 0.15, 0.45
BANDS = 32
COEFFICIENTS = 4


class TuningError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TuningError("%s must be a finite number, got %r" % (name, value))
    return float(value)


def _points(bands):
    """(band, vctrl, f) rows from {band: [[vctrl, f], ...]}; JSON keys may be strings."""
    if not isinstance(bands, dict) or not bands:
        raise TuningError("no measured bands")
    rows = []
    for key, pairs in bands.items():
        try:
            band = int(key)
        except (TypeError, ValueError):
            raise TuningError("band key %r is not an integer" % (key,)) from None
        if str(band) != str(key).strip() or not 0 <= band < BANDS:
            raise TuningError("band %r is outside 0 to %d" % (key, BANDS - 1))
        try:
            pairs = np.asarray(pairs, dtype=float)
        except (TypeError, ValueError):
            raise TuningError("band %d: points are not numbers" % band) from None
        if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] < 1:
            raise TuningError("band %d needs one [vctrl, f] pair or more" % band)
        if not np.all(np.isfinite(pairs)) or np.any(pairs[:, 1] <= 0):
            raise TuningError("band %d holds a frequency that is not a positive number" % band)
        rows += [(band, v, f) for v, f in pairs]
    return np.array(rows)


def fit(bands, order=ORDER, vref=VREF, vmin=VMIN, vmax=VMAX):
    """Least-squares period model over every measured point, weighted by relative error.

    1/f = a(v) + b(v) * code[band], with a and b polynomials of the given order in v - vref
    and code the effective size of each band's switched capacitance (code[0] = 0). The
    period grows with the switched load and both terms follow the header current in vctrl.
    The bank is not exactly binary (at tt the step from band 15 to 16 is 1.7 times the step
    from 0 to 1), so a band code in place of the table leaves errors of 6 %.
    """
    if isinstance(order, bool) or order not in range(COEFFICIENTS):
        raise TuningError("order must be 0 to %d, got %r" % (COEFFICIENTS - 1, order))
    rows = _points(bands)
    measured = sorted({int(b) for b in rows[:, 0]})
    if measured != list(range(BANDS)):
        raise TuningError("the code table needs all %d bands, got %d" % (BANDS, len(measured)))
    if np.unique(rows[:, 1]).size < order + 1:
        raise TuningError("an order-%d fit needs %d vctrl values" % (order, order + 1))
    # a and b part only where a band is seen at several vctrl values
    spread = [band for band in measured
              if np.unique(rows[rows[:, 0] == band, 1]).size >= order + 1]
    if len(spread) < 2:
        raise TuningError("an order-%d fit needs two bands at %d vctrl values or more"
                          % (order, order + 1))
    band = rows[:, 0].astype(int)
    dv = rows[:, 1] - vref
    period = 1 / rows[:, 2]
    powers = np.stack([dv ** k for k in range(order + 1)], axis=1)

    def predicted(x):
        a, b = x[:order + 1], x[order + 1:2 * order + 2]
        code = np.concatenate(([0.0], x[2 * order + 2:]))
        return powers @ a + (powers @ b) * code[band]

    # start from the plain band-code fit, which is linear
    design = np.concatenate((powers, powers * band[:, None]), axis=1) / period[:, None]
    start, *_ = np.linalg.lstsq(design, np.ones_like(period), rcond=None)
    start = np.concatenate((start, np.arange(1.0, BANDS)))
    from scipy.optimize import least_squares
    result = least_squares(lambda x: predicted(x) / period - 1, start, x_scale="jac",
                           xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise TuningError("period fit did not converge: %s" % result.message)
    # b times code is all that counts, so the table is scaled to end at band 31
    x = result.x.copy()
    scale = x[-1] / (BANDS - 1)
    x[order + 1:2 * order + 2] *= scale
    x[2 * order + 2:] /= scale
    pad = [0.0] * (COEFFICIENTS - order - 1)
    model = {"form": "1/f = a(v) + b(v)*code[band], a and b polynomials in v - vref (s, V)",
             "vref": float(vref), "vmin": float(vmin), "vmax": float(vmax),
             "a": [float(c) for c in x[:order + 1]] + pad,
             "b": [float(c) for c in x[order + 1:2 * order + 2]] + pad,
             "code": [0.0] + [float(c) for c in x[2 * order + 2:]]}
    model["worst_error_pct"] = float(100 * np.max(np.abs(predicted(x) / period - 1)))
    return model


def _coefficients(tuning):
    if not isinstance(tuning, dict):
        raise TuningError("tuning must be a dict")
    out = {}
    for key in ("vref", "vmin", "vmax"):
        out[key] = _number(key, tuning.get(key))
    if not out["vmin"] < out["vmax"]:
        raise TuningError("vmin must lie below vmax")
    for key in ("a", "b"):
        values = tuning.get(key)
        if not isinstance(values, (list, tuple)) or not 1 <= len(values) <= COEFFICIENTS:
            raise TuningError("tuning %s must list 1 to %d coefficients" % (key, COEFFICIENTS))
        out[key] = [_number("%s%d" % (key, k), c) for k, c in enumerate(values)]
        out[key] += [0.0] * (COEFFICIENTS - len(values))
    code = tuning.get("code", list(range(BANDS)))
    if not isinstance(code, (list, tuple)) or len(code) != BANDS:
        raise TuningError("tuning code must list %d band codes" % BANDS)
    out["code"] = [_number("code%d" % k, c) for k, c in enumerate(code)]
    if out["code"][0] != 0:
        raise TuningError("code of band 0 must be 0")
    anchor = tuning.get("anchor")
    if anchor is None:
        out["anchor"] = None
    else:
        if not isinstance(anchor, dict):
            raise TuningError("tuning anchor must be a dict of band, vctrl, p0 and p1")
        band = anchor.get("band")
        if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
            raise TuningError("anchor band must be an integer from 0 to %d, got %r" % (BANDS - 1, band))
        out["anchor"] = {"band": int(band)}
        out["anchor"].update({key: _number("anchor %s" % key, anchor.get(key))
                              for key in ("vctrl", "p0", "p1", "w")})
        if out["anchor"]["w"] <= 0:
            raise TuningError("anchor half-width must be positive")
    return out


def _poly(c, v, vref, vmin, vmax):
    """Cubic in v - vref inside [vmin, vmax], continued along its end slope outside."""
    inside = min(max(v, vmin), vmax)
    dv = inside - vref
    value = c[0] + dv * (c[1] + dv * (c[2] + dv * c[3]))
    slope = c[1] + dv * (2 * c[2] + dv * 3 * c[3])
    return value + (v - inside) * slope


def period_s(tuning, band, vctrl):
    """Ring period in seconds at a band code and vctrl, as ring.va computes it."""
    c = _coefficients(tuning)
    if isinstance(band, bool) or not isinstance(band, numbers.Integral) or not 0 <= band < BANDS:
        raise TuningError("band must be an integer from 0 to %d, got %r" % (BANDS - 1, band))
    vctrl = _number("vctrl", vctrl)
    a = _poly(c["a"], vctrl, c["vref"], c["vmin"], c["vmax"])
    b = _poly(c["b"], vctrl, c["vref"], c["vmin"], c["vmax"])
    anchor = c["anchor"]
    if anchor is not None and anchor["band"] == band:
        a += anchor["p0"] + anchor["p1"] * min(max(vctrl - anchor["vctrl"], -anchor["w"]), anchor["w"])
    return max(a + b * c["code"][band], 1e-12)


def frequency_hz(tuning, band, vctrl):
    return 1 / period_s(tuning, band, vctrl)


def kvco_hz_per_v(tuning, band, vctrl, dv=1e-4):
    return (frequency_hz(tuning, band, vctrl + dv) - frequency_hz(tuning, band, vctrl - dv)) / (2 * dv)


def vctrl_for(tuning, band, f_target, low=0.0, high=0.7):
    """vctrl at which a band runs at f_target, by bisection on the falling curve."""
    f_target = _number("f_target", f_target)
    f_low, f_high = frequency_hz(tuning, band, low), frequency_hz(tuning, band, high)
    if not min(f_low, f_high) <= f_target <= max(f_low, f_high):
        raise TuningError("band %d does not reach %.4g GHz between %.2f and %.2f V"
                          % (band, f_target * 1e-9, low, high))
    if f_low < f_high:
        raise TuningError("band %d tunes the wrong way (Kvco must be negative)" % band)
    for _ in range(60):
        middle = (low + high) / 2
        if frequency_hz(tuning, band, middle) > f_target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def local_point(points, vctrl, span=0.035):
    """Frequency and slope at vctrl of a quadratic through the measured points within span."""
    try:
        points = np.asarray(points, dtype=float)
    except (TypeError, ValueError):
        raise TuningError("points are not [vctrl, f] pairs") from None
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise TuningError("points are not [vctrl, f] pairs")
    vctrl = _number("vctrl", vctrl)
    near = points[np.abs(points[:, 0] - vctrl) <= span]
    if np.unique(near[:, 0]).size < 3:
        raise TuningError("fewer than three points within %.0f mV of %.3f V" % (span * 1e3, vctrl))
    fit = np.polynomial.Polynomial.fit(near[:, 0] - vctrl, near[:, 1], 2)
    return float(fit(0.0)), float(fit.deriv()(0.0))


def anchored(tuning, band, vctrl, f_hz, kvco_hz_per_v, half_width=0.04):
    """The period model with one band corrected to pass f_hz at vctrl with slope kvco.

    A linear period term, held constant beyond half_width, is added to that band alone. The
    global form cannot follow the local slope of every band (at ff it is 6 % off in the
    4.0 GHz band), and the lock point's gain is what the loop's dynamics depend on.
    """
    plain = dict(tuning)
    plain.pop("anchor", None)
    f_hz = _number("f_hz", f_hz)
    gain = _number("kvco", kvco_hz_per_v)
    if f_hz <= 0 or gain >= 0:
        raise TuningError("an anchor needs a positive frequency and a negative Kvco")
    period = period_s(plain, band, vctrl)
    dv = 1e-4
    slope = (period_s(plain, band, vctrl + dv) - period_s(plain, band, vctrl - dv)) / (2 * dv)
    plain["anchor"] = {"band": int(band), "vctrl": float(vctrl), "p0": 1 / f_hz - period,
                       "p1": -gain / f_hz ** 2 - slope, "w": float(half_width)}
    return plain


def spice_params(tuning):
    """.param lines that model/ring_b.sp reads."""
    c = _coefficients(tuning)
    lines = [".param tune_vref=%.8g tune_vmin=%.8g tune_vmax=%.8g" % (c["vref"], c["vmin"], c["vmax"])]
    for key in ("a", "b"):
        lines.append(".param " + " ".join("tune_%s%d=%.10g" % (key, k, value)
                                          for k, value in enumerate(c[key])))
    for first in range(1, BANDS, 8):
        lines.append(".param " + " ".join("tune_c%d=%.8g" % (k, c["code"][k])
                                          for k in range(first, min(first + 8, BANDS))))
    anchor = c["anchor"] or {"band": -1, "vctrl": c["vref"], "p0": 0.0, "p1": 0.0, "w": 0.04}
    lines.append(".param tune_anchor_band=%d tune_anchor_v=%.8g tune_anchor_p0=%.10g "
                 "tune_anchor_p1=%.10g tune_anchor_w=%.6g"
                 % (anchor["band"], anchor["vctrl"], anchor["p0"], anchor["p1"], anchor["w"]))
    return "\n".join(lines) + "\n"
