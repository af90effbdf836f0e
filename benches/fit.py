"""Block measurements that the behavioural loop is fitted to, at one corner."""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector  # noqa: E402
from filter import window_mean  # noqa: E402
import helper  # noqa: E402
import measure as measures  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import tuning as tuning_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/tether_ctrl.sv"

F_REF = 250e6
T_REF = 1 / F_REF
F_4G = 4.0e9
N_RANGE = range(12, 19)
BANDS = 32
CODES = range(1, 8)

# Kvco count error in divided periods. Each Kvco window adds a count of rising and one of falling
# div edges, which at half duty is off by less than one edge. At odd N div is high for (N + 1) / 2
# of N ring cycles, which widens that to 1 + 1/N. E is the difference of two such sums, so D = E / 2
# can read 1 + (N mod 2) / N either side of its true value.
COUNT_ERROR = 1.0


def count_error(n):
    return COUNT_ERROR + (n % 2) / n

# ring tuning: outer bands first, whose periods schedule the inner ones
FIT_BANDS = (0, 31, 2, 5, 9, 14, 20, 26)
FIT_VCTRL = (0.15, 0.30, 0.45)
VREF = 0.30
TUNING_TOL = 0.03

# acquire and wake run at the largest gm code, which the behavioural loop needs at the middle output
ACQUIRE_CODE = 7

# detector: one wide sweep at code 4 and the middle output voltage, fine near lock and coarse on
# the plateaus, then gain blocks across lock for every code and output voltage that is read,
# code 4 included. The wide sweep's own Kpd of code 4 is kept only to check the blocks against.
CHECK_CODE = 4
SWEEP_LEADS = detector.CENTRE + 1e-12 * np.concatenate((
    [95, 80, 65], np.arange(20, -20.5, -5), [-45, -65, -85]))
SHORT_LEADS = 1e-12 * np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
# at code 1 the output leakage moves the lock point far from code 4's, most at ss
SHORT_LEADS_CODE1 = 1e-12 * np.array([-20.0, -15.0, -10.0, -5.0, 0.0, 5.0, 10.0, 15.0])
GAIN_SPAN = 5e-12
# 3 ps moved the gains of codes 4 and 7 by under 2 % against the detector bench's 2 ps at tt,
# and code 1 by under 5 %, for a quarter less CPU. At ff, with its 29 ps pulse, it reads Kpd
# of code 4 5 % above a 1 ps step; tt and ss agree with 1 ps within 0.3 %.
GAIN_STEP = 3e-12

FILTER_PARTS = ("r1", "c1", "c2", "r3", "c3")
INTERFACE = ("corner", "bands", "tuning", "kvco_4g", "band_4g", "vctrl_4g", "kpd",
             "lock_delay_s", "droop_v_per_s", "wake_error_s", "wake_vtune_v", "filter", "helper")


class FitError(ValueError):
    pass


# ring tuning model in the form of model/ring.va: 1/f = a(v) + b(v) * code[band]

def fit_tuning(bands, vctrls=FIT_VCTRL, vref=VREF):
    """Period model from measured {band: [[vctrl, f], ...]}, every band at every vctrl.

    a and b are quadratics in v - vref. The bank code is a cubic in the band,
    code = band + g2 band^2 + g3 band^3, scaled so that code[31] = 31, because at tt a
    straight line in the band misses band 0 by 6 % (the period grows faster than the load).
    Returns the tuning dict that model/tuning.py reads, with worst_error_pct on the points.
    """
    from scipy.optimize import least_squares

    vctrls = sorted(float(v) for v in vctrls)
    if len(vctrls) != 3 or len(set(vctrls)) != 3:
        raise FitError("the tuning model needs three distinct vctrl points")
    if not isinstance(bands, dict) or len(bands) < 4:
        raise FitError("the tuning model needs four bands or more")
    rows = []
    for code in sorted(bands, key=str):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < BANDS:
            raise FitError("band %r is not a code from 0 to %d" % (code, BANDS - 1))
        points = {}
        for item in bands[code]:
            try:
                v, f = (float(x) for x in item)
            except (TypeError, ValueError):
                raise FitError("band %d holds a point that is not [vctrl, f]" % code) from None
            if not (math.isfinite(v) and math.isfinite(f)) or f <= 0:
                raise FitError("band %d holds a bad point %r" % (code, item))
            points[round(v, 6)] = f
        for v in vctrls:
            if round(v, 6) not in points:
                raise FitError("band %d has no point at vctrl %.3f V" % (code, v))
        rows += [(code, v, f) for v, f in points.items()]
    rows = np.array(rows)
    band, dv, measured = rows[:, 0], rows[:, 1] - vref, 1 / rows[:, 2]
    powers = np.stack([dv ** k for k in range(3)], axis=1)

    def periods(x, band=band, powers=powers):
        shape = band + x[0] * band ** 2 + x[1] * band ** 3
        return powers @ x[2:5] + (powers @ x[5:8]) * shape

    # straight line in the band first, then the bend
    design = np.concatenate((powers, powers * band[:, None]), axis=1) / measured[:, None]
    start, *_ = np.linalg.lstsq(design, np.ones_like(measured), rcond=None)
    result = least_squares(lambda x: periods(x) / measured - 1, np.concatenate(([0.0, 0.0], start)),
                           x_scale="jac", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    if not result.success:
        raise FitError("period fit did not converge: %s" % result.message)
    x = result.x
    shape = np.arange(BANDS) + x[0] * np.arange(BANDS) ** 2 + x[1] * np.arange(BANDS) ** 3
    if np.any(np.diff(shape) <= 0):
        raise FitError("fitted bank code does not grow with the band")
    scale = shape[-1] / (BANDS - 1)
    tuning = {"form": "1/f = a(v) + b(v)*code[band], a and b polynomials in v - vref (s, V)",
              "vref": float(vref), "vmin": vctrls[0], "vmax": vctrls[-1],
              "a": [float(c) for c in x[2:5]] + [0.0],
              "b": [float(c) * scale for c in x[5:8]] + [0.0],
              "code": [float(c) / scale for c in shape]}
    grid = np.linspace(vctrls[0], vctrls[-1], 31) - vref
    if np.any(np.polynomial.polynomial.polyval(grid, tuning["b"]) <= 0):
        raise FitError("fitted period does not grow with the bank code at every vctrl")
    tuning["worst_error_pct"] = float(100 * np.max(np.abs(periods(x) / measured - 1)))
    return tuning


def _tuning_call(function, *args):
    try:
        return function(*args)
    except tuning_model.TuningError as err:
        raise FitError(str(err)) from None


def frequency(tuning, band, vctrl):
    return _tuning_call(tuning_model.frequency_hz, tuning, int(band), float(vctrl))


def period(tuning, band, vctrl):
    return _tuning_call(tuning_model.period_s, tuning, int(band), float(vctrl))


def kvco(tuning, band, vctrl):
    """df/dvctrl of the model in Hz/V (negative for this ring)."""
    return _tuning_call(tuning_model.kvco_hz_per_v, tuning, int(band), float(vctrl))


def vctrl_for(tuning, band, f_target, low=FIT_VCTRL[0], high=FIT_VCTRL[-1]):
    """vctrl in [low, high] where the model's band runs at f_target."""
    return _tuning_call(tuning_model.vctrl_for, tuning, int(band), float(f_target), low, high)


def band_for(tuning, f_target, vmid):
    """The band that band search settles on: its frequency at vmid nearest f_target."""
    error = [abs(frequency(tuning, band, vmid) - f_target) for band in range(BANDS)]
    band = int(np.argmin(error))
    vctrl_for(tuning, band, f_target)
    return band


# gm code as the logic sets it

def rtl_constants(path=RTL):
    """KVCO_WINDOW and GM_TARGET as the logic declares them."""
    values = rtl_parameters(("KVCO_WINDOW", "GM_TARGET"), path)
    return values["KVCO_WINDOW"], values["GM_TARGET"]


def rtl_bend(path=RTL):
    """KVCO_BEND of the logic, the bend of the chord across a half span in quarters of it."""
    return rtl_parameters(("KVCO_BEND",), path)["KVCO_BEND"]


def rtl_parameters(names, path=RTL):
    """Positive decimal parameters of the logic, by name."""
    path = Path(path)
    if not path.is_file():
        raise FitError("logic source %s not found, so the gm code is unknown" % path)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    values = {}
    for name in names:
        found = re.findall(r"\b(?:localparam|parameter)\b[^;]*?\b%s\s*=\s*"
                           r"(?:\d+\s*'[dD]\s*)?(\d+)\s*[,;]" % name, text)
        if len(found) != 1:
            raise FitError("%s declared %d times as a decimal parameter in %s"
                           % (name, len(found), path))
        values[name] = int(found[0])
        if values[name] <= 0:
            raise FitError("%s is not positive in %s" % (name, path))
    return values


def gm_code(count, gm_target):
    """clamp(round(GM_TARGET / D), 1, 7) for a Kvco count of D divided-ring periods, rounding
    halves up as the logic does. D already carries 1/N, so N takes no further part."""
    if count <= 0:
        raise FitError("Kvco count of %.3g gives no gm code" % count)
    return int(min(max(math.floor(gm_target / count + 0.5), 1), 7))


def code_range(count, n, gm_target):
    """Lowest and highest gm code that a bent Kvco count (slope_count) at divide ratio n can
    give, one counter error either way. A count that is not positive is a lock far out on the
    flat end of the curve, where the logic sets code 7."""
    error = count_error(n)
    if not math.isfinite(count):
        raise FitError("Kvco count %r is not a number" % (count,))
    return tuple(gm_code(value, gm_target) if value > 0 else 7
                 for value in (count + error, count - error))


def lock_codes(fit, n=16):
    """The gm codes that the logic can set in the fit's 4.0 GHz band at divide ratio n, from
    the tuning fit's count on the lock's side of vmid, one counter error either way."""
    preset = preset_levels(fit)
    try:
        tuning, band = fit["tuning"], int(fit["band_4g"])
    except (KeyError, TypeError, ValueError):
        raise FitError("fit needs its tuning and band_4g for the gm code") from None
    window, gm_target = rtl_constants()
    search_window = rtl_parameters(("SEARCH_WINDOW",))["SEARCH_WINDOW"]
    counts = rule_counts(tuning, band, n, preset, window, search_window, rtl_bend())
    low, high = code_span(counts, n, gm_target)
    return range(low, high + 1)


def code_span(counts, n, gm_target):
    """Lowest and highest gm code over every count the logic can take, each with its error.

    The counts are those that the rule reads (slope_count). A bent count carries the same
    error as its chord, because the bend weighs the two windows' errors by 1 + b / 2 and
    1 - b / 2 over two, which adds up to one window's error for any bend from 0 to 2.
    """
    ranges = [code_range(count, n, gm_target) for count in counts]
    return min(low for low, _ in ranges), max(high for _, high in ranges)


def count_case(read, preset, window, search_window):
    """Lower level, upper level and window of the Kvco count after the search reads `read`.

    A read above search_window is a fast band, which locks above vmid because Kvco is negative,
    so it is counted at vmid and vhi. A read below is counted at vlo and vmid. A read of exactly
    search_window may be a count just either side, so that band is counted from vlo to vhi in
    half the window, which keeps the count's scale.
    """
    preset = checked_preset(preset)
    if isinstance(read, bool) or not isinstance(read, (int, np.integer)):
        raise FitError("search read %r is not a whole count" % (read,))
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 2 \
            or window % 2:
        raise FitError("Kvco window %r is not an even count of cycles" % (window,))
    if isinstance(search_window, bool) or not isinstance(search_window, (int, np.integer)) \
            or search_window <= 0:
        raise FitError("search window %r is not a positive count of cycles" % (search_window,))
    if read > search_window:
        return preset["vmid"], preset["vhi"], int(window)
    if read == search_window:
        return preset["vlo"], preset["vhi"], int(window) // 2
    return preset["vlo"], preset["vmid"], int(window)


def search_reads(f_vmid, n, search_window):
    """The counts that the search can read for a band at f_vmid, the nearer one first (the
    higher one on a tie). The true count of rising div edges reads rounded down or up."""
    try:
        f_vmid = float(f_vmid)
    except (TypeError, ValueError):
        raise FitError("frequency at vmid %r is not a number" % (f_vmid,)) from None
    if not (math.isfinite(f_vmid) and f_vmid > 0):
        raise FitError("frequency at vmid %r is not positive" % (f_vmid,))
    if isinstance(n, bool) or n not in N_RANGE:
        raise FitError("N must be from 12 to 18, got %r" % (n,))
    # a frequency exactly on a count must not read one lower through rounding
    true_count = round(f_vmid * search_window * T_REF / n, 9)
    low, high = math.floor(true_count), math.ceil(true_count)
    if low == high:
        return [int(low)]
    return [int(high), int(low)] if true_count - low >= 0.5 else [int(low), int(high)]


def count_sides(f_vmid, n, preset, window, search_window):
    """(lower level, upper level, window) of the Kvco count for each read that the search can
    make of a band running at f_vmid, the likelier read first (count_case)."""
    sides = []
    for read in search_reads(f_vmid, n, search_window):
        side = count_case(read, preset, window, search_window)
        if side not in sides:
            sides.append(side)
    return sides


def count_levels(f_vmid, n, preset, window, search_window):
    """(lower level, upper level, window) of the Kvco count for the likelier read of a band at
    f_vmid, for the benches that run one code."""
    return count_sides(f_vmid, n, preset, window, search_window)[0]


def side_count(f_lower, f_upper, n, window):
    """Divided-ring periods gained over window reference cycles from f_upper to f_lower."""
    return window * T_REF * (f_lower - f_upper) / n


def lower_excess(f_lower, n, window):
    """Divided-ring periods above the target over window reference cycles at the lower level."""
    return window * T_REF * f_lower / n - window


def slope_count(count, excess, whole, bend):
    """The count that the gm code reads: the chord count bent to the slope at the lock.

    excess is 0 for a lock at the lower level and count at the upper one. The chord is bent by
    bend / 4 of itself across a half span, and by twice that across the whole span (whole).
    """
    part = bend / 4 * (2 if whole else 1)
    return count + part * (excess - count / 2)


def side_rule_count(f_lower, f_upper, n, cycles, window, bend):
    """slope_count of one counted span, cycles being the length of each of its windows. A chord
    count that one counter error could take to zero is a ring that does not tune."""
    count, error = side_count(f_lower, f_upper, n, cycles), count_error(n)
    if not math.isfinite(count) or count <= error:
        raise FitError("Kvco count %.2f cannot lose %.2f and stay positive" % (count, error))
    return slope_count(count, lower_excess(f_lower, n, cycles), cycles != window, bend)


def kvco_counts(tuning, band, n, preset, window, search_window):
    """kvco_count over every span that the logic can count band on (count_sides), the span of
    the likelier read first."""
    preset = checked_preset(preset)
    sides = count_sides(frequency(tuning, band, preset["vmid"]), n, preset, window, search_window)
    return [side_count(frequency(tuning, band, lower), frequency(tuning, band, upper), n, cycles)
            for lower, upper, cycles in sides]


def kvco_count(tuning, band, n, preset, window, search_window):
    """Divided-ring periods gained across the counted span for the likelier search read."""
    return kvco_counts(tuning, band, n, preset, window, search_window)[0]


def rule_counts(tuning, band, n, preset, window, search_window, bend):
    """slope_count over every span that the logic can count band on, the likelier first."""
    preset = checked_preset(preset)
    sides = count_sides(frequency(tuning, band, preset["vmid"]), n, preset, window, search_window)
    return [side_rule_count(frequency(tuning, band, lower), frequency(tuning, band, upper), n,
                            cycles, window, bend)
            for lower, upper, cycles in sides]


# detector gain

def kpd_at(fit, code, vctrl, n, measured_only=False):
    """Kpd in A/rad at ring divide ratio n, from the gains measured at N = 16.

    The output voltage is interpolated linearly. A code that was not measured takes the
    Kpd per tail unit of the nearest measured code (the lower one on a tie), as the
    behavioural model does, because the tail is a binary array of equal units; with
    measured_only it fails instead.
    """
    table = fit.get("kpd_vout")
    if not isinstance(table, dict) or not table:
        raise FitError("fit holds no Kpd table over output voltage")
    if n not in N_RANGE:
        raise FitError("N must be from 12 to 18, got %r" % (n,))
    if code not in CODES:
        raise FitError("gm code must be from 1 to 7, got %r" % (code,))
    codes = {int(c): c for c in table}
    if measured_only and code not in codes:
        raise FitError("Kpd of gm code %d is needed but was not measured (measured: %s)"
                       % (code, ", ".join(map(str, sorted(codes)))))
    nearest = min(codes, key=lambda known: (abs(known - code), known))
    try:
        points = sorted((float(v), kpd) for v, kpd in table[codes[nearest]])
    except (TypeError, ValueError):
        raise FitError("Kpd of code %d is not a list of [output, Kpd]" % nearest) from None
    outputs = [v for v, _ in points]
    if len(points) < 2 or not outputs[0] - 1e-9 <= vctrl <= outputs[-1] + 1e-9:
        raise FitError("vctrl %.3f V is outside the measured outputs of code %d" % (vctrl, nearest))

    k = min(max(int(np.searchsorted(outputs, vctrl)), 1), len(points) - 1)
    (v0, g0), (v1, g1) = points[k - 1], points[k]
    for v, g in ((v0, g0), (v1, g1)):
        if g is None:
            reason = fit.get("kpd_unmeasured", {}).get("%d@%.2f" % (nearest, v), "no gain")
            raise FitError("Kpd of gm code %d at %.2f V is needed but was not measured (%s)"
                           % (nearest, v, reason))
        if isinstance(g, bool) or not isinstance(g, (int, float)) or not g > 0:
            raise FitError("Kpd of gm code %d at %.2f V is not a positive number" % (nearest, v))
    gain = g0 + (g1 - g0) * (vctrl - v0) / (v1 - v0)
    return gain * code / nearest * fit.get("kpd_n", 16) / n


# filter as netlisted

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text, params):
    """A value such as 45p, {5k*rscale} or 1.5e-12, with params for any name."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip().lower()
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                             factor)
        if match:
            value *= float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
        elif factor in params:
            value *= spice_number(str(params[factor]), {})
        else:
            raise FitError("cannot read %r as a value" % text)
    return value


def filter_values(netlist_text, params):
    """R1, C1, C2, R3 and C3 of the filter subcircuit at the corner's scales."""
    match = re.search(r"^\.subckt\s+filter\b.*?^\.ends", netlist_text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FitError("netlist holds no filter subcircuit")
    values = {}
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in FILTER_PARTS:
            if words[0].lower() in values:
                raise FitError("filter has two devices named %s" % words[0])
            values[words[0].lower()] = spice_number(words[3], params)
    missing = [name for name in FILTER_PARTS if name not in values]
    if missing:
        raise FitError("filter subcircuit has no %s" % ", ".join(missing))
    return values


# loop rows from the fitted gains

def load_loop_model():
    """model/loop.py, loaded by path so that it cannot clash with a bench module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lock_rows(fit, constants, ns=N_RANGE):
    """Lock point, count and gm codes at each N in every band that band search can pick there.

    constants: (KVCO_WINDOW, GM_TARGET) of the logic. The codes run from the one that the count
    plus its error gives to the one that the count less its error gives, over every side that
    the logic can count the band on.
    """
    window, gm_target = constants
    search_window = rtl_parameters(("SEARCH_WINDOW",))["SEARCH_WINDOW"]
    bend = rtl_bend()
    preset = preset_levels(fit)
    bands = _int_keys(fit.get("lock_bands"), "lock_bands")
    picks = _int_keys(fit.get("lock_picks"), "lock_picks")
    rows = []
    for n in ns:
        if isinstance(n, bool) or n not in N_RANGE:
            raise FitError("N must be from 12 to 18, got %r" % (n,))
        if not picks.get(n):
            raise FitError("N = %d has no band that band search picks" % n)
        for band in picks[n]:
            if band not in bands:
                raise FitError("N = %d: band %d has no measured points" % (n, band))
            point = lock_point(bands[band], n, preset, window, search_window, bend)
            try:
                codes = code_span(point["rule_counts"], n, gm_target)
            except FitError as err:
                raise FitError("N = %d, band %d: %s" % (n, band, err)) from None
            rows.append({"n": n, "band": band, **point, "codes": codes})
    return rows


def loop_rows(fit, constants, ns=N_RANGE):
    """Bandwidth and peaking at each N with every gm code that the count's error allows."""
    model = load_loop_model()
    try:
        filt = model.Filter(**{name: float(fit["filter"][name]) for name in FILTER_PARTS})
    except (KeyError, TypeError, ValueError):
        raise FitError("fit needs the filter") from None
    rows = []
    for point in lock_rows(fit, constants, ns):
        low, high = point["codes"]
        for code in range(low, high + 1):
            kpd = kpd_at(fit, code, point["vctrl"], point["n"], measured_only=True)
            try:
                metrics = model.closed_loop_metrics(kpd, point["kvco"], filt, T_REF)
            except model.LoopError as err:
                raise FitError("N = %d, gm code %d: %s" % (point["n"], code, err)) from None
            rows.append({key: value for key, value in point.items() if key != "codes"}
                        | {"code": code, "kpd": kpd, **metrics})
    if not rows:
        raise FitError("no loop rows")
    return {"rows": rows,
            "bw_min_mhz": min(row["bandwidth_hz"] for row in rows) * 1e-6,
            "bw_max_mhz": max(row["bandwidth_hz"] for row in rows) * 1e-6,
            "peaking_db": max(row["peaking_db"] for row in rows)}


def bracket(vctrl, outputs=detector.V_OUTS):
    """The two output voltages that kpd_at interpolates between at vctrl."""
    outputs = sorted(float(v) for v in outputs)
    if len(outputs) < 2 or not outputs[0] - 1e-9 <= vctrl <= outputs[-1] + 1e-9:
        raise FitError("vctrl %.3f V lies outside the outputs %s" % (vctrl, outputs))
    k = min(max(int(np.searchsorted(outputs, vctrl)), 1), len(outputs) - 1)
    return outputs[k - 1], outputs[k]


def needed_settings(fit, constants, ns=N_RANGE):
    """{gm code: output voltages} that the loop rows read: for every code that the logic can set
    at some N, the outputs either side of each lock vctrl at which it is set."""
    settings = {}
    for point in lock_rows(fit, constants, ns):
        for code in range(point["codes"][0], point["codes"][1] + 1):
            settings.setdefault(code, set()).update(bracket(point["vctrl"]))
    return {code: tuple(sorted(outputs)) for code, outputs in sorted(settings.items())}


def preset_levels(fit):
    try:
        vmid, vlo, vhi = fit["preset_v"]
    except (KeyError, TypeError, ValueError):
        raise FitError("fit needs the preset levels [vmid, vlo, vhi]") from None
    return checked_preset({"vmid": vmid, "vlo": vlo, "vhi": vhi})


def checked_preset(preset):
    """{vmid, vlo, vhi} as finite numbers with vlo < vmid < vhi."""
    try:
        levels = {key: preset[key] for key in ("vmid", "vlo", "vhi")}
    except (KeyError, TypeError):
        raise FitError("preset levels %r lack vmid, vlo or vhi" % (preset,)) from None
    for key, value in levels.items():
        if isinstance(value, (bool, str)) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise FitError("preset level %s is not a finite number: %r" % (key, value))
    if not levels["vlo"] < levels["vmid"] < levels["vhi"]:
        raise FitError("preset levels %r are not vlo < vmid < vhi" % (preset,))
    return {key: float(value) for key, value in levels.items()}


def _int_keys(table, name):
    """A dict keyed by whole numbers, also after a JSON round trip turned them into strings."""
    if not isinstance(table, dict) or not table:
        raise FitError("fit holds no %s" % name)
    try:
        return {int(key): value for key, value in table.items()}
    except (TypeError, ValueError):
        raise FitError("%s has a key that is not a whole number" % name) from None


def _curve(points, what):
    try:
        pairs = sorted((float(v), float(f)) for v, f in points)
    except (TypeError, ValueError):
        raise FitError("%s holds a point that is not [vctrl, f]" % what) from None
    v = np.array([pair[0] for pair in pairs])
    f = np.array([pair[1] for pair in pairs])
    if v.size < 2 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.min(f) <= 0:
        raise FitError("%s needs two or more points of positive frequency" % what)
    if np.any(np.diff(v) <= 0):
        raise FitError("%s measures one vctrl twice" % what)
    return v, f


def _at(v, f, level, what):
    near = np.abs(v - level) < 1e-4
    if not np.any(near):
        raise FitError("%s has no point at %.3f V" % (what, level))
    return float(f[np.argmax(near)])


def lock_point(points, n, preset, window, search_window, bend):
    """Lock vctrl, local slope, chord slope and Kvco count of a band from its measured points.

    The local slope interpolates the chords between neighbouring points, so the band must hold
    a point within LOCK_SPAN on each side of the lock. "counts" holds the count of every span
    that the search's read can pick (count_sides), and "rule_counts" the counts that the gm
    code reads there (slope_count). The chord, the count and its levels are those of the
    likelier read.
    """
    what = "ring points of the band for N = %d" % n
    v, f = _curve(points, what)
    f_target = n * F_REF
    try:
        if measures.kvco_at(v, f, f_target) >= 0:
            raise FitError("%s: frequency rises with vctrl" % what)
        vctrl = ring.vctrl_at(v, f, f_target)
        slope = measures.kvco_at(v, f, f_target)
    except measures.MeasureError as err:
        raise FitError("%s: %s" % (what, err)) from None
    below, above = v[v <= vctrl], v[v >= vctrl]
    if below.size == 0 or above.size == 0 or vctrl - below.max() > LOCK_SPAN + 1e-6 \
            or above.min() - vctrl > LOCK_SPAN + 1e-6:
        raise FitError("%s: no point within %.0f mV of the lock at %.3f V on each side"
                       % (what, LOCK_SPAN * 1e3, vctrl))
    f_vmid = _at(v, f, preset["vmid"], what)
    sides = count_sides(f_vmid, n, preset, window, search_window)
    counts = [side_count(_at(v, f, lower, what), _at(v, f, upper, what), n, cycles)
              for lower, upper, cycles in sides]
    rules = [side_rule_count(_at(v, f, lower, what), _at(v, f, upper, what), n, cycles, window,
                             bend)
             for lower, upper, cycles in sides]
    (lower, upper, cycles), count = sides[0], counts[0]
    return {"vctrl": vctrl, "kvco": slope, "chord": count * n / (cycles * T_REF * (lower - upper)),
            "count": count, "counts": counts, "rule_counts": rules, "rule_count": rules[0],
            "count_from_v": lower, "count_to_v": upper}


# bands that band search picks

# A frequency that is only estimated may lie MAP_MARGIN either side of its estimate.
MAP_MARGIN = 0.015
LOCK_SPAN = ring.FINE_STEP
LOCK_PASSES = 4


def search_picks(vmid_frequency, n, window, estimated=()):
    """Bands that band search can settle on for N, the nearest at vmid first.

    vmid_frequency: {band: ring frequency at vmid} for every band. The search reads the count
    of rising div edges over window reference cycles at vmid, which is the true count rounded
    down or up. The binary search ends on a band that can read fast whose slower neighbour can
    read slow. That band is counted again, and its neighbour on the far side of the target
    replaces it only if the neighbour's count reads strictly nearer the window.
    """
    if isinstance(n, bool) or n not in N_RANGE:
        raise FitError("N must be from 12 to 18, got %r" % (n,))
    table = _int_keys(vmid_frequency, "frequency at vmid")
    if sorted(table) != list(range(BANDS)):
        raise FitError("frequency at vmid is needed for every band from 0 to %d" % (BANDS - 1))
    try:
        f = np.array([float(table[band]) for band in range(BANDS)])
    except (TypeError, ValueError):
        raise FitError("frequency at vmid is not a number in every band") from None
    if not np.all(np.isfinite(f)) or np.min(f) <= 0:
        raise FitError("frequency at vmid is not positive in every band")
    count = f * window * T_REF / n

    def reads(band):
        margin = MAP_MARGIN if band in estimated else 0.0
        return range(math.floor(count[band] * (1 - margin)), math.ceil(count[band] * (1 + margin)) + 1)

    can_fast = [max(reads(band)) >= window for band in range(BANDS)]
    can_slow = [min(reads(band)) < window for band in range(BANDS)]
    ends = [band for band in range(BANDS) if (can_fast[band] or band == 0)
            and (band == BANDS - 1 or can_slow[band + 1])]
    picks = set()
    for band in ends:
        for first in reads(band):
            fast = first >= window
            other = band + 1 if (fast and band != BANDS - 1) or band == 0 else band - 1
            for second in reads(other):
                picks.add(other if abs(second - window) < abs(first - window) else band)
    return sorted(picks, key=lambda band: (abs(count[band] - window), band))


def map_estimate(known):
    """Frequency at vmid of every band from a few, the period linear in the band between them."""
    table = _int_keys(known, "band map")
    codes = sorted(table)
    if len(codes) < 2 or codes[0] != 0 or codes[-1] != BANDS - 1:
        raise FitError("band map needs bands 0 and %d and one more" % (BANDS - 1))
    periods = [1 / float(table[code]) for code in codes]
    return {band: 1 / float(np.interp(band, codes, periods)) for band in range(BANDS)}


def lock_guess(points, f_target):
    """vctrl where a band's measured points reach f_target, extended linearly past the ends."""
    v, f = _curve(points, "band points")
    if np.all(np.diff(f) < 0):
        if f[-1] <= f_target <= f[0]:
            return float(np.interp(f_target, f[::-1], v[::-1]))
        ends = slice(0, 2) if f_target > f[0] else slice(-2, None)
        slope = (f[ends][1] - f[ends][0]) / (v[ends][1] - v[ends][0])
        if slope < 0:
            return float(v[ends][0] + (f_target - f[ends][0]) / slope)
    raise FitError("band points do not fall with vctrl (%s)"
                   % ", ".join("%.4f V %.5f GHz" % (a, b * 1e-9) for a, b in zip(v, f)))


def fine_points(points, f_target, vmin=FIT_VCTRL[0], vmax=FIT_VCTRL[-1]):
    """Points to add so that the lock holds a measured point within LOCK_SPAN on each side."""
    guess = lock_guess(points, f_target)
    if not vmin <= guess <= vmax:
        raise FitError("lock at %.3f V lies outside %.2f to %.2f V" % (guess, vmin, vmax))
    have = np.array([float(v) for v, _ in points])
    added = []
    for side in (-1, 1):
        near = have[(side * (have - guess) >= 0) & (np.abs(have - guess) <= LOCK_SPAN)]
        if near.size == 0:
            added.append(float(np.clip(round(guess + side * LOCK_SPAN / 2, 3), vmin, vmax)))
    return added


def lock_schedule(band, levels, period_at, fastest):
    """One ring job over levels, vctrl going up for even bands and down for odd."""
    levels = sorted(levels, reverse=band % 2 == 1)
    points = [(band, float(v)) for v in levels]
    return ring.job(points, [ring.MARGIN * period_at(v) for v in levels], fastest)


def measure_lock_points(corner, preset, estimate, search_window, ns=N_RANGE, name="lock"):
    """Ring points at vlo, vmid and vhi of every band that band search may pick at some N,
    and fine points around each lock, in passes until nothing is missing.

    estimate: {band: frequency at vmid} for every band, from a band map or the tuning fit. It
    only chooses the bands to run; the picks come from measured points once a band has them.
    """
    levels = [round(preset[key], 4) for key in ("vlo", "vmid", "vhi")]
    measured = {}
    for attempt in range(LOCK_PASSES + 1):
        vmid_frequency = dict(estimate)
        vmid_frequency.update({band: dict(points)[levels[1]] for band, points in measured.items()})
        unmeasured = set(range(BANDS)) - set(measured)
        wanted, picks = {}, {}
        for n in ns:
            picks[n] = search_picks(vmid_frequency, n, search_window, unmeasured)
            for band in picks[n]:
                if band not in measured:
                    wanted.setdefault(band, set()).update(levels)
                    continue
                try:
                    wanted.setdefault(band, set()).update(
                        fine_points(measured[band].items(), n * F_REF))
                except FitError as err:
                    raise FitError("band %d cannot lock at N = %d: %s" % (band, n, err)) from None
        wanted = {band: sorted(v for v in levels_wanted if v not in measured.get(band, {}))
                  for band, levels_wanted in wanted.items()}
        wanted = {band: todo for band, todo in wanted.items() if todo}
        if not wanted:
            return {"lock_bands": {band: sorted([v, f] for v, f in points.items())
                                   for band, points in sorted(measured.items())},
                    "lock_picks": picks}
        if attempt == LOCK_PASSES:
            raise FitError("lock points still incomplete after %d passes (band: vctrl %s)"
                           % (LOCK_PASSES, wanted))

        # Every point runs from its own start, so that all points of a band read alike and
        # none depends on the points run before it. A point reached by a step of vctrl within
        # a run read up to 0.8 % away from the same point run alone at ss, more than 10 mV of
        # vctrl moves the band there.
        #
        # Every run of a band takes its largest step from the band's estimate at vmid. The
        # trapezoidal error moves with the step squared, so runs of one band at steps 15 %
        # apart read about 0.2 % apart.
        jobs = []
        for band, todo in sorted(wanted.items()):
            fastest = 0.9 / estimate[band]
            if band in measured:
                v_known = sorted(measured[band])
                t_known = [1 / measured[band][v] for v in v_known]
                period_at = lambda v, x=v_known, y=t_known: 1.05 * float(np.interp(v, x, y))
            else:
                # up to 15 % off the estimate across vlo to vhi
                period_at = lambda v, t=1 / vmid_frequency[band]: 1.15 * t
            jobs += [lock_schedule(band, [v], period_at, fastest) for v in todo]
        found, _ = ring.sweep(corner, "%s_pass%d" % (name, attempt + 1), jobs)
        for (band, v), f in found.items():
            measured.setdefault(band, {})[round(v, 4)] = float(f)


MAP_BANDS = (0, BANDS - 1) + tuple(range(1, BANDS - 1))


def measure_band_map(corner, vmid, bands=MAP_BANDS):
    """Ring frequency at vmid in every band, scheduled as the tuning runs are. The bank is
    segmented, so no band's frequency is left to an interpolation."""
    outer, inner = list(bands[:2]), list(bands[2:])
    jobs = []
    for band in outer:
        slowest, fastest = ring.CALIBRATION[band]
        jobs.append(ring.job([(band, float(vmid))], [ring.MARGIN * slowest], fastest))
    found, _ = ring.sweep(corner, "map_outer", jobs)
    jobs = []
    for band in inner:
        period = ring.MARGIN * float(np.interp(band, outer, [1 / found[(code, float(vmid))]
                                                            for code in outer]))
        jobs.append(ring.job([(band, float(vmid))], [period], period / ring.MARGIN))
    more, _ = ring.sweep(corner, "map_inner", jobs)
    found.update(more)
    return {band: found[(band, float(vmid))] for band in bands}


def measure_kpd(corner, fit, settings, name="fit_gain_loop"):
    """Kpd of every {code: output voltages} in settings, and of the check code at the middle
    output, from gain blocks in one transient, added to the fit's table.

    Code 1 sweeps wider, because the output leakage moves its lock point further from code 4's.
    """
    lock = fit.get("sweep_lock")
    if not isinstance(lock, dict) or not {"lead_lock_s", "centre_delay_s"} <= set(lock):
        raise FitError("fit holds no lock point of the detector sweep")
    wanted = {int(code): set(outputs) for code, outputs in settings.items()}
    wanted.setdefault(CHECK_CODE, set()).add(detector.V_OUT)
    table = {int(code): [list(point) for point in points]
             for code, points in fit.get("kpd_vout", {}).items()}
    blocks = [(code, v_out, lock["lead_lock_s"] + (SHORT_LEADS_CODE1 if code == 1 else SHORT_LEADS))
              for code in sorted(wanted) for v_out in sorted(wanted[code])
              if not any(abs(v - v_out) < 1e-9 for v, _ in table.get(code, []))]
    unmeasured = dict(fit.get("kpd_unmeasured", {}))
    locks = dict(fit.get("kpd_lock_s", {}))
    gains = detector.gain_blocks_following(corner, lock["centre_delay_s"], blocks, GAIN_SPAN,
                                           name, max_step=GAIN_STEP) if blocks else []
    for result in gains:
        key = "%d@%.2f" % (result["code"], result["v_out"])
        table.setdefault(result["code"], []).append([result["v_out"], result["kpd_a_per_rad"]])
        if result["kpd_a_per_rad"] is None:
            unmeasured[key] = result["error"]
        else:
            locks[key] = result["lead_lock_s"]
    table = {code: sorted(points) for code, points in sorted(table.items())}
    return {"kpd_vout": table, "kpd_unmeasured": unmeasured, "kpd_lock_s": locks,
            "kpd": {code: dict(points)[detector.V_OUT] for code, points in table.items()
                    if dict(points).get(detector.V_OUT) is not None}}


def kpd_check(block, wide):
    """The check of the gain blocks against the wide sweep at one code: both Kpd and their
    ratio, block over wide."""
    values = {}
    for label, value in (("gain block", block), ("wide sweep", wide)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or not value > 0:
            raise FitError("Kpd check: the %s gave no positive Kpd of gm code %d (%r)"
                           % (label, CHECK_CODE, value))
        values[label] = float(value)
    return {"block": values["gain block"], "wide": values["wide sweep"],
            "ratio": values["gain block"] / values["wide sweep"]}


def kpd_figures(fit):
    """Kpd of every measured code at the middle output, each against the check code's, and the
    check of the gain blocks against the wide sweep."""
    kpd = {int(code): value for code, value in fit.get("kpd", {}).items()}
    wide = {int(code): value for code, value in fit.get("kpd_wide", {}).items()}
    check = kpd_check(kpd.get(CHECK_CODE), wide.get(CHECK_CODE))
    figures = {}
    for code, value in sorted(kpd.items()):
        figures["kpd_gm%d_ua_per_rad" % code] = value * 1e6
        if code != CHECK_CODE:
            figures["kpd_gm%d_to_gm%d" % (code, CHECK_CODE)] = value / check["block"]
    figures["kpd_gm%d_block_ua_per_rad" % CHECK_CODE] = check["block"] * 1e6
    figures["kpd_gm%d_wide_ua_per_rad" % CHECK_CODE] = check["wide"] * 1e6
    figures["kpd_check_ratio"] = check["ratio"]
    return figures


def measure_loop_gain(corner, fit, estimate, name="lock"):
    """Lock points at every N and Kpd of every code the logic can set there, into the fit."""
    search_window = rtl_parameters(("SEARCH_WINDOW",))["SEARCH_WINDOW"]
    constants = rtl_constants()
    fit.update(measure_lock_points(corner, preset_levels(fit), estimate, search_window,
                                   name=name))
    fit.update(measure_kpd(corner, fit, needed_settings(fit, constants)))
    return fit


# ring tuning on transistors

def tuning_points(band, vctrls=FIT_VCTRL):
    """vctrl going up for even codes and down for odd, as the ring bench runs them."""
    levels = list(vctrls) if band % 2 == 0 else list(vctrls)[::-1]
    return [(band, float(v)) for v in levels]


def measure_tuning(corner, bands=FIT_BANDS, vctrls=FIT_VCTRL, map_vctrl=VREF):
    """Frequencies of the fit bands at the fit vctrl points and of every other band at
    map_vctrl, and the period model with a code of each band's own.

    The outer two bands run first with the ring bench's generous schedule and schedule the
    inner ones. The bank is segmented, so the code is not a smooth function of the band: the
    other bands are each measured once, and the model's code table takes them in.
    """
    outer, inner = list(bands[:2]), list(bands[2:])
    jobs = []
    for band in outer:
        if band not in ring.CALIBRATION:
            raise FitError("band %d has no schedule of its own" % band)
        slowest, fastest = ring.CALIBRATION[band]
        points = tuning_points(band, vctrls)
        jobs.append(ring.job(points, [ring.MARGIN * slowest] * len(points), fastest))
    found, _ = ring.sweep(corner, "fit_outer", jobs)

    # the period bends up towards band 0, so a straight line between the outer bands
    # overestimates the inner periods, which lengthens their windows
    jobs = []
    for band in inner:
        points = tuning_points(band, vctrls)
        periods = [ring.MARGIN * float(np.interp(band, outer, [1 / found[(code, v)] for code in outer]))
                   for _, v in points]
        jobs.append(ring.job(points, periods, min(periods) / ring.MARGIN))
    more, _ = ring.sweep(corner, "fit_inner", jobs)
    found.update(more)
    measured = {band: [[v, found[(band, v)]] for v in sorted(vctrls)] for band in bands}

    # every other band once, scheduled from the smooth fit of the bands above
    smooth = fit_tuning(measured, vctrls)
    jobs = []
    for band in sorted(set(range(BANDS)) - set(bands)):
        guess = period(smooth, band, map_vctrl)
        jobs.append(ring.job([(band, float(map_vctrl))], [ring.MARGIN * guess], guess / ring.MARGIN))
    more, _ = ring.sweep(corner, "fit_map", jobs)
    for (band, v), f in more.items():
        measured[band] = [[v, f]]

    tuning = code_table_tuning(measured, vctrls)
    if tuning["worst_error_pct"] > 100 * TUNING_TOL:
        raise FitError("period model misses a measured point by %.1f %%" % tuning["worst_error_pct"])
    return measured, tuning


def code_table_tuning(measured, vctrls=FIT_VCTRL, vref=VREF):
    """Period model with a code of each band's own (model/tuning.py's fit) over every band."""
    try:
        return tuning_model.fit(measured, order=2, vref=vref, vmin=min(vctrls), vmax=max(vctrls))
    except tuning_model.TuningError as err:
        raise FitError("period model: %s" % err) from None


def measure_4g(corner, tuning, vmid):
    """Band, vctrl and Kvco at 4.0 GHz from finer points in the band that holds it."""
    band = band_for(tuning, F_4G, vmid)
    guess = vctrl_for(tuning, band, F_4G)
    low = max(FIT_VCTRL[0], guess - ring.FINE_SPAN)
    high = min(FIT_VCTRL[-1], guess + ring.FINE_SPAN)
    fine_v = np.round(np.arange(low, high + ring.FINE_STEP / 2, ring.FINE_STEP), 4)
    points = [(band, float(v)) for v in fine_v]
    slowest = ring.MARGIN * float(max(period(tuning, band, v) for v in fine_v))
    fastest = float(min(period(tuning, band, v) for v in fine_v))
    found, _ = ring.sweep(corner, "fit_4g", [ring.job(points, [slowest] * len(points), fastest)])
    fine_f = np.array([found[point] for point in points])
    return {"band_4g": band, "vctrl_4g": ring.vctrl_at(fine_v, fine_f, F_4G),
            "kvco_4g": measures.kvco_at(fine_v, fine_f, F_4G),
            "points": [[float(v), float(f)] for v, f in zip(fine_v, fine_f)]}


# ring phase after stop and release

WAKE_PHASES = 3
WAKE_PRE = 2.0e-9
WAKE_HOLD_CYCLES = 1
WAKE_POST = 3.5e-9
WAKE_SKIP = 2.0e-9
WAKE_STEPS_PER_PERIOD = 50
ALIKE_TOL = 0.2e-12
WAKE_SETTLE = 1.0e-9
SETTLE_OHMS = 10
WAKE_HELD_WINDOW = 0.5e-9

# The release step moves the ring by a few hundred ppm, and one band code by 2.8 % or more.
WAKE_RATE_TOL = 0.01

# The standby ring starts stopped, from the bank's standby operating point, and is released
# once the settling source has let go of vtune. Its bank moves the ring by 1400 to 5200 ppm
# over the first 5 ns and by 90 to 230 ppm from 5 to 10 ns (ring bench at tt and ss), so the
# error is read over 16 periods from WAKE_STANDBY_SKIP on, where little more than the header's
# step on vtune is left.
WAKE_STANDBY_RELEASE = 1.5e-9
WAKE_STANDBY_SKIP = 8.0e-9
WAKE_STANDBY_WINDOW = 4.0e-9
WAKE_STATE_AT = 0.5e-9

# the hold path on the ring's header gate, wired as in the tether top, with the gm and charge
# pump outputs on iin off (fins of both, rounded up, as in the filter bench)
FILTER_NETS = {"vdd": "vdd", "vss": "vss", "iin": "iin", "vctrl": "vctrl", "vtune": "vtune",
               "hold": "hold", "preset": "vss", "vsel0": "vss", "vsel1": "vss", "vmid": "vmid",
               "vlo": "vlo", "vhi": "vhi", "ibhold": "ibhold"}
BIAS_NETS = {"vdd": "vdd", "vss": "vss", "en": "en", "pre_en": "vss", "ibgm": "ibgm",
             "ibcp": "ibcp", "ibhold": "ibhold", "vmid": "vmid", "vlo": "vlo", "vhi": "vhi"}
IIN_OFF_FINS = 12
HOLD_LEVEL_TAG = "lock"


def subckt_ports(netlist_text, cell):
    """Port names of one subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"^\s*\.subckt\s+%s\s+([^\n]*)$" % re.escape(cell), text,
                      re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise FitError("the netlist holds no subcircuit %s" % cell)
    ports = [word for word in match.group(1).split() if "=" not in word]
    if not ports:
        raise FitError("subcircuit %s has no ports" % cell)
    return ports


def wired(instance, cell, ports, nets):
    """An instance line with each port on the net that nets gives it, by name."""
    missing = [port for port in nets if port not in ports]
    unwired = [port for port in ports if port not in nets]
    if missing or unwired:
        raise FitError("%s: the bench wires %s, which the cell lacks, and leaves %s open"
                       % (cell, ", ".join(missing) or "nothing", ", ".join(unwired) or "nothing"))
    return "%s %s %s" % (instance, " ".join(nets[port] for port in ports), cell)


def hold_path(corner, tag, node):
    """Bias and filter cells of one ring, with the off gm and charge pump outputs on iin."""
    netlist = corner.netlist.read_text()
    local = lambda net: net if net in ("vdd", "vss", "en") else node(net)
    filter_nets = {port: local(net) for port, net in FILTER_NETS.items()}
    bias_nets = {port: local(net) for port, net in BIAS_NETS.items()}
    return [wired("xbias_%s" % tag, "bias", subckt_ports(netlist, "bias"), bias_nets),
            "nlgm_%s %s %s vss vss nmos_lvt nfin=2 l=21n" % (tag, node("ibgm"), node("ibgm")),
            "nlcp_%s %s %s vss vss nmos_lvt nfin=2 l=42n" % (tag, node("ibcp"), node("ibcp")),
            wired("xfilter_%s" % tag, "filter", subckt_ports(netlist, "filter"), filter_nets),
            "niin_%s_p %s vdd vdd vdd pmos_lvt nfin=%d l=21n" % (tag, node("iin"), IIN_OFF_FINS),
            "niin_%s_n %s vss vss vss nmos_lvt nfin=%d l=21n" % (tag, node("iin"), IIN_OFF_FINS)]


def hold_levels(corner, vctrl, name="fit_wake_lock"):
    """Node voltages of the bias and filter cells in lock, with vctrl held by a source on iin.

    Keys are node names with the tag HOLD_LEVEL_TAG; wake_instance renames them.
    """
    tag = HOLD_LEVEL_TAG
    node = lambda net: "%s_%s" % (tag, net)
    lines = ["vsupply vdd 0 %.6g" % corner.vdd, "vground vss 0 0", "ven en 0 %.6g" % corner.vdd,
             "v%s_hold %s 0 0" % (tag, node("hold")),
             "v%s_iin %s 0 %.6g" % (tag, node("iin"), vctrl)]
    lines += hold_path(corner, tag, node)
    lines += [".control", "op", "print all > %s.txt" % name, ".endc"]
    spice.run(corner, name, "\n".join(lines))
    return read_levels(corner.folder / (name + ".txt"), tag)


def read_levels(path, tag):
    """Levels of the nodes of one tag from ngspice's print of an operating point."""
    path = Path(path)
    if not path.is_file():
        raise FitError("no operating point file %s" % path)
    levels = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(?:v\()?([\w.#]+)\)?\s*=\s*(\S+)\s*$", line)
        if match is None or "#" in match.group(1):
            continue
        name = match.group(1).lower()
        if name.startswith(tag + "_") or name.startswith("x") and ("_%s." % tag) in name:
            try:
                levels[name] = float(match.group(2))
            except ValueError:
                raise FitError("%s: unreadable level %r" % (path, line)) from None
    needed = ["xfilter_%s.c1" % tag, "xfilter_%s.hbuf" % tag, "%s_ibhold" % tag, "%s_vtune" % tag]
    absent = [name for name in needed if name not in levels]
    if absent:
        raise FitError("%s lacks %s" % (path, ", ".join(absent)))
    return levels


def renamed(levels, tag):
    """Operating-point levels with the lock tag replaced by a ring's tag."""
    return {re.sub(r"(^|_)%s([._]|$)" % HOLD_LEVEL_TAG, lambda m: m.group(1) + tag + m.group(2),
                   name, count=1): level
            for name, level in levels.items()}


def wake_instance(corner, tag, band, vctrl, run_pairs, levels, bank=None):
    """A ring with its clock buffer, clock-tree loads, node loads and hold path, its own controls.

    levels gives the bias and filter at lock (hold_levels), as start values. The bank starts at
    its running levels for band, or at bank (ring.standby_levels, named under xring).
    """
    vdd = corner.vdd
    node = lambda name: "%s_%s" % (tag, name)
    phases = " ".join(node("ph%d" % k) for k in range(8))
    bands = " ".join(node("band%d" % k) for k in range(5))
    clocks = " ".join(node(clock) for clock in ("ck_i", "ck_ib", "ck_q", "ck_qb"))
    hold = hold_pairs(vdd, run_pairs)
    lines = ["* ring %s" % tag,
             "v%s_run %s 0 pwl(%s)" % (tag, node("run_src"),
                                       " ".join("%.6e %.6g" % pair for pair in run_pairs)),
             "r%s_run %s %s %g" % (tag, node("run_src"), node("run"), ring.R_CONTROL),
             "v%s_hold %s 0 pwl(%s)" % (tag, node("hold_src"),
                                        " ".join("%.6e %.6g" % pair for pair in hold)),
             "r%s_hold %s %s %g" % (tag, node("hold_src"), node("hold"), ring.R_CONTROL),
             "v%s_settle %s 0 %.6g" % (tag, node("settle_src"), vctrl),
             "s%s_settle %s %s settle 0 settle_switch" % (tag, node("vtune"), node("settle_src"))]
    lines += hold_path(corner, tag, node)
    for bit in range(5):
        lines.append("v%s_band%d %s 0 %.6g" % (tag, bit, node("band%d" % bit),
                                               vdd * ((band >> bit) & 1)))
    lines += ["xring_%s vdd vss %s %s %s %s ring" % (tag, node("vtune"), bands, node("run"), phases),
              "xclkbuf_%s vdd vss %s %s %s %s en %s clkbuf"
              % (tag, node("ph1"), node("ph5"), node("ph3"), node("ph7"), clocks)]
    lines += ["xload_%s_%s %s vss clock_tree_load" % (tag, clock, node(clock))
              for clock in ring.CLOCKS]
    lines += ring.loop_loads(vdd, node=node, tag="_" + tag)

    # running snapshot, as in the ring bench, on the hold path at lock
    high = 0.9 * vdd
    state = renamed(levels, tag)
    state.update({node("ph%d" % k): high if k < 4 else 0.0 for k in range(8)})
    run = run_pairs[0][1]
    state.update({node("run"): run, node("hold"): vdd - run})
    state.update(ring.running_snapshot("xring_%s" % tag, high, ring.BANK_SHARE * vdd, band))
    state["xring_%s.runb" % tag] = vdd - run
    if bank is not None:
        state.update({"xring_%s.%s" % (tag, name.split(".", 1)[1]): level
                      for name, level in bank.items()})
    state.update({"xclkbuf_%s.%s" % (tag, name): level for name, level in
                  (("xi.mid", 0.0), ("xib.mid", vdd), ("xq.mid", 0.0), ("xqb.mid", vdd),
                   ("foot", 0.0))})
    for clock in ring.CLOCKS:
        level = vdd if clock in ("ck_i", "ck_q") else 0.0
        state[node(clock)] = state["xload_%s_%s.far" % (tag, clock)] = level
    lines.append(".ic " + " ".join("v(%s)=%.6g" % item for item in state.items()))
    return lines


def run_pairs(vdd, stop, release):
    """run of a free ring (stop None), a stopped one, or one held from the start (stop 0)."""
    edge = ring.T_EDGE
    if stop is None:
        return [(0.0, vdd)]
    if stop == 0:
        return [(0.0, 0.0), (release, 0.0), (release + edge, vdd)]
    return [(0.0, vdd), (stop, vdd), (stop + edge, 0.0), (release, 0.0), (release + edge, vdd)]


def hold_pairs(vdd, run_pairs):
    """hold as the logic drives it: high while run is low, on the same edges."""
    return [(time, vdd - level) for time, level in run_pairs]


def wake_runs(corner, band, vctrl, f_ring, name="fit_wake"):
    """Transistor rings stopped and released after a whole number of reference cycles, and one
    released from standby.

    Ring free runs on as the continuation; the others stop at instants spread over one
    stage (an eighth of a ring period), since the phase kept by the latched stages depends on
    where in its stage the ring stops. Each ring takes its header gate from its own filter
    cell, precharged to vctrl, and hold moves with run as the logic moves them, on one edge.

    A stop and a short hold leave the bank near its running level, and a long standby cannot
    be run, so ring s starts stopped on the bank's standby operating point and is released at
    WAKE_STANDBY_RELEASE. Each stopped ring's error is then its position in its stage at the
    stop plus the standby ring's restart error, both taken against the free ring's own entry
    into the latched state.
    """
    hold = WAKE_HOLD_CYCLES * T_REF
    t_ring = 1 / f_ring
    stops = [WAKE_PRE + k * t_ring / (8 * WAKE_PHASES) for k in range(WAKE_PHASES)]
    t_stop = max(max(stops) + hold + WAKE_POST,
                 WAKE_STANDBY_RELEASE + WAKE_STANDBY_SKIP + WAKE_STANDBY_WINDOW)
    lines = [".include %s" % (ROOT / "loop/clock_tree_load.sp"),
             ".options method=trap",
             "vsupply vdd 0 %.6g" % corner.vdd,
             "vground vss 0 0",
             "ven en 0 %.6g" % corner.vdd]

    # The header's start-up kick lifts vtune by tens of mV and leaves part of it on C2, which
    # takes tens of ns to leave, so a stiff source holds vtune at vctrl until WAKE_SETTLE and
    # the filter carries it alone from then on.
    lines += ["vsettle settle 0 pwl(0 %.6g %.6e %.6g %.6e 0)"
              % (corner.vdd, WAKE_SETTLE, corner.vdd, WAKE_SETTLE + ring.T_EDGE),
              ".model settle_switch sw vt=%.6g vh=%.6g ron=%g roff=1e12"
              % (corner.vdd / 2, corner.vdd / 10, SETTLE_OHMS)]
    levels = hold_levels(corner, vctrl, name + "_lock")
    standby = ring.standby_levels(corner, band, vctrl, name + "_standby")
    lines += wake_instance(corner, "free", band, vctrl, run_pairs(corner.vdd, None, None), levels)
    for k, stop in enumerate(stops):
        lines += wake_instance(corner, "w%d" % k, band, vctrl,
                               run_pairs(corner.vdd, stop, stop + hold), levels)
    lines += wake_instance(corner, "s", band, vctrl,
                           run_pairs(corner.vdd, 0, WAKE_STANDBY_RELEASE), levels, standby)
    tags = ["free"] + ["w%d" % k for k in range(WAKE_PHASES)] + ["s"]
    vectors = ["v(%s_%s)" % (tag, net) for net in ("ph0", "ph4", "vtune", "vctrl") for tag in tags]
    vectors += ["v(%s_ph%d)" % (tag, k) for tag in tags for k in (1, 2, 3, 5, 6, 7)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "save %s" % " ".join(vectors),
              "tran 1p %.6e 0 {max_step} uic" % t_stop,
              "wrdata %s.txt %s" % (name, " ".join(vectors)),
              ".endc"]
    deck = "\n".join(lines)

    # as in the ring bench, the step is held to the corner's ceiling for the loop's loads, and a
    # collapsed time step is retried at a shorter largest step
    max_step = min(t_ring / WAKE_STEPS_PER_PERIOD, ring.loaded_max_step(corner))
    for scale in ring.STEP_SCALES:
        try:
            spice.run(corner, name, deck.replace("{max_step}", "%.6e" % (scale * max_step)))
            break
        except spice.SimError:
            if scale == ring.STEP_SCALES[-1] or not ring.stalled(corner, name):
                raise
    found = wake_results(spice.read_wrdata(corner.folder / (name + ".txt")), stops, hold)
    found["standby_vbank_v"] = standby["xring.xlevel.vbank"]
    return found


def wake_results(wave, stops, hold, release=WAKE_STANDBY_RELEASE):
    """Errors of the rings released from standby, and the parts they are made of.

    errors: each stopped ring's position in its stage plus the standby ring's restart error.
    short_errors: the stopped rings' own errors, read WAKE_SKIP to WAKE_POST after a hold of
    hold. The header gates are taken against the free ring's late in hold and over each
    error's window.
    """
    tags = ["free"] + ["w%d" % k for k in range(len(stops))]
    nets = ["ph%d" % k for k in range(8)] + ["vtune"]
    absent = ["v(%s_%s)" % (tag, net) for tag in tags + ["s"] for net in nets
              if "v(%s_%s)" % (tag, net) not in wave]
    if "time" not in wave or absent:
        raise FitError("the wake run wrote no %s" % ", ".join((["time"] if "time" not in wave else [])
                                                              + absent))
    t = wave["time"]
    edges = {tag: measures.crossings(t, wave["v(%s_ph0)" % tag] - wave["v(%s_ph4)" % tag], 0.0, "rise")
             for tag in tags + ["s"]}
    short = []
    for k, stop in enumerate(stops):
        window = edges["w%d" % k][edges["w%d" % k] <= stop + hold + WAKE_POST]
        short.append(wake_error(edges["free"], window, stop, hold, WAKE_SKIP, t[-1]))

    # where the free ring enters each latched state once its start has passed, and the state
    # that each stopped ring keeps
    crossings = [times[times > WAKE_SETTLE] for times in
                 state_crossings(t, {k: wave["v(free_ph%d)" % k] for k in range(8)})]
    entry = entry_phases(crossings, edges["free"])
    kept = lambda tag, at: latched_state([float(np.interp(at, t, wave["v(%s_ph%d)" % (tag, n)]))
                                          for n in range(8)])
    states, positions = [], []
    for k, stop in enumerate(stops):
        state = kept("w%d" % k, stop + hold - WAKE_STATE_AT)
        states.append(state)
        positions.append(stop_position(edges["free"], stop, entry[state]))
    standby_state = kept("s", release - WAKE_STATE_AT)
    restart, rate = restart_error(edges["free"], edges["s"], release, entry[standby_state],
                                  release + WAKE_STANDBY_SKIP)
    errors = [position + restart for position in positions]

    held, released = [], []
    for k, stop in enumerate(stops):
        end = stop + hold
        held.append(offset(t, wave["v(w%d_vtune)" % k], wave["v(free_vtune)"],
                           end - WAKE_HELD_WINDOW, end))
        released.append(offset(t, wave["v(w%d_vtune)" % k], wave["v(free_vtune)"],
                               end + WAKE_SKIP, end + WAKE_POST))
    standby_vtune = offset(t, wave["v(s_vtune)"], wave["v(free_vtune)"],
                           release + WAKE_STANDBY_SKIP, t[-1])
    return {"stops": stops, "errors": errors, "hold": hold, "short_errors": short,
            "states": states, "standby_state": standby_state, "positions": positions,
            "restart": restart, "rate": rate,
            "standby_vtune_v": standby_vtune, "held_vtune_v": held, "released_vtune_v": released}


def state_crossings(t, phases):
    """Times at which a running ring enters each latched state, from its eight phases.

    State j is entered as ph j rises: ph j over ph j+4 rising for j below 4, ph j-4 over
    ph j falling from there on. State 0 is entered on the rising crossing of ph0 over ph4.
    """
    try:
        nodes = [measures._vector("ph%d" % k, phases[k], 4) for k in range(8)]
    except (KeyError, TypeError):
        raise measures.MeasureError("the eight phases of the free ring are needed") from None
    measures._same_length(**{"ph%d" % k: nodes[k] for k in range(8)})
    return [measures.crossings(t, nodes[j % 4] - nodes[j % 4 + 4], 0.0, "rise" if j < 4 else "fall")
            for j in range(8)]


def entry_phases(crossings, reach):
    """Phase, in cycles after the rising crossing of ph0 over ph4, where each state is entered.

    crossings lists the entry times of states 0 to 7, reach the free ring's rising crossings.
    """
    reach = measures._increasing("reach", measures._vector("reach", reach, 4))
    if crossings is None or len(crossings) != 8:
        raise measures.MeasureError("entry times of eight states are needed")
    cycles = np.arange(reach.size, dtype=float)
    entry = []
    for state, times in enumerate(crossings):
        times = measures._vector("state %d entries" % state, times, 1)
        times = times[(times > reach[0]) & (times < reach[-1])]
        if times.size == 0:
            raise measures.MeasureError("the free ring never enters state %d" % state)
        offsets = np.interp(times, reach, cycles) - state / 8
        offsets -= np.round(offsets)
        if np.ptp(offsets) > 0.02:
            raise measures.MeasureError("the free ring enters state %d over %.3f of a cycle"
                                       % (state, np.ptp(offsets)))
        entry.append(state / 8 + float(np.mean(offsets)))
    return entry


def latched_state(levels):
    """The state 0 to 7 that eight phase levels hold: state j holds ph j-3 to ph j high."""
    levels = measures._vector("levels", levels, 8)
    if levels.size != 8:
        raise measures.MeasureError("a latched state needs eight levels, got %d" % levels.size)
    bits = tuple(bool(levels[k] > levels[k + 4]) for k in range(4))
    for state in range(8):
        if bits == tuple(((state + 0.5 - k) / 8) % 1 < 0.5 for k in range(4)):
            return state
    raise measures.MeasureError("phase levels %s hold no latched state"
                               % ", ".join("%.3f" % level for level in levels))


def stop_position(free_edges, stop, entry):
    """How far, in seconds, the free ring had gone past the entry of a latched state at stop.

    A stopped ring that kept the state restarts from its entry and loses this much.
    """
    free_edges = measures._increasing("free_edges", measures._vector("free_edges", free_edges, 2))
    stop = measures._scalar("stop", stop)
    if not free_edges[0] <= stop <= free_edges[-1]:
        raise measures.MeasureError("the stop at %.4g s lies outside the free ring's edges" % stop)
    cycles = np.arange(free_edges.size, dtype=float)
    past = float(np.interp(stop, free_edges, cycles)) - entry
    past -= np.round(past)
    return past * float(np.interp(stop, free_edges[1:], np.diff(free_edges)))


def restart_error(free_edges, edges, release, entry, skip_to):
    """Error of a ring released from a latched state, against the free ring's continuation.

    A ring that restarts without error runs on from the entry of its state as the free ring
    does from the release. Returns the error (positive: late) at the end of the window from
    skip_to on, off a line through the window's errors, and the ring's rate against the free
    ring over the window (positive: fast). A ring that ran before its release, misses an edge,
    strays from the line or runs more than WAKE_RATE_TOL away from the free ring fails.

    The error at the window's end holds the bank's transient and most of the header's step.
    The model starts from it and puts the rest of the step on C2 and C3 at wake.
    """
    free_edges = measures._increasing("free_edges", measures._vector("free_edges", free_edges, 4))
    edges = measures._increasing("edges", measures._vector("edges", edges, 4))
    release = measures._scalar("release", release)
    if np.count_nonzero(edges < release):
        raise measures.MeasureError("standby ring ran before its release")
    after = edges[edges >= skip_to]
    if after.size < 4:
        raise measures.MeasureError("standby ring has %d edges in its window" % after.size)
    period = float(np.median(np.diff(free_edges)))
    if np.any(np.diff(edges) > 1.5 * period):
        raise measures.MeasureError("standby ring misses an edge after its release")
    reach = np.append(free_edges, 2 * free_edges[-1] - free_edges[-2])
    if release < reach[0] or after[-1] > reach[-1]:
        raise measures.MeasureError("free ring does not cover the standby ring's window")
    cycles = np.arange(reach.size, dtype=float)
    phase = lambda times: np.interp(times, reach, cycles)
    late = entry + phase(after) - phase(release)
    error = (late - np.round(late)) * np.interp(after, reach[1:], np.diff(reach))
    slope, intercept = np.polyfit(after - after[-1], error, 1)
    scatter = np.max(np.abs(error - (intercept + slope * (after - after[-1]))))
    if scatter > max(0.1 * abs(intercept), 0.5e-12):
        raise measures.MeasureError("standby ring's error strays %.2f ps from a line over its "
                                   "window" % (scatter * 1e12))
    if abs(slope) > WAKE_RATE_TOL:
        raise measures.MeasureError("standby ring runs %.2f %% away from the free ring"
                                   % (slope * 100))
    return float(intercept), -float(slope)


def offset(t, level, reference, t0, t1):
    """Mean of level less reference over [t0, t1]."""
    level = measures._vector("level", level, 2)
    reference = measures._vector("reference", reference, 2)
    measures._same_length(level=level, reference=reference)
    return window_mean(t, level - reference, t0, t1)


def wake_error(free_edges, edges, stop, hold, skip, t_end):
    """Phase error of a ring released after hold, against the free ring's continuation.

    A ring that stopped without error would come back behind the free ring by the phase
    that the free ring made between stop and release. Every edge of the released ring from
    skip after the release is compared with that (positive: released ring late), so a slow
    common drift of both rings' vtune does not enter. Returns the error in seconds at the
    window's end, off a line through the window's errors. A released ring that misses edges,
    strays from the line by more than a tenth of the error, or runs more than WAKE_RATE_TOL
    away from the free ring fails.
    """
    free_edges = measures._increasing("free_edges", measures._vector("free_edges", free_edges, 4))
    edges = measures._increasing("edges", measures._vector("edges", edges, 4))
    stop = measures._scalar("stop", stop)
    hold = measures._scalar("hold", hold, positive=True)
    release = stop + hold
    period = float(np.median(np.diff(free_edges)))

    # before the stop both rings run alike
    before = edges[(edges >= free_edges[0]) & (edges < stop - period)]
    if before.size < 2:
        raise measures.MeasureError("released ring has no edges before its stop")
    nearest = np.abs(before[:, None] - free_edges[None, :]).min(axis=1)
    if np.max(nearest) > ALIKE_TOL:
        raise measures.MeasureError("released ring ran %.2f ps away from the free ring before "
                                   "its stop" % (np.max(nearest) * 1e12))
    after = edges[edges >= release + skip]
    if after.size < 4:
        raise measures.MeasureError("released ring has %d edges after its release" % after.size)
    if np.any(np.diff(after) > 1.5 * period):
        raise measures.MeasureError("released ring misses an edge after its release")
    if np.count_nonzero((edges > stop + period) & (edges < release)):
        raise measures.MeasureError("ring kept running while stopped")

    # the free ring's last period carries on for a released edge that comes after its last
    reach = np.append(free_edges, 2 * free_edges[-1] - free_edges[-2])
    if stop < reach[0] or after[-1] > reach[-1]:
        raise measures.MeasureError("free ring does not cover the released ring's window")
    cycles = np.arange(reach.size, dtype=float)
    phase = lambda times: np.interp(times, reach, cycles)
    behind = phase(release) - phase(stop)
    late = phase(after) - behind
    error = (late - np.round(late)) * np.interp(after, reach[1:], np.diff(reach))

    # The step that the header puts on vtune at release makes the released ring run a few
    # hundred ppm fast for longer than any window we can afford, so the error is taken off a
    # straight line at the window's end, and only a ring far off the free ring's rate fails.
    slope, intercept = np.polyfit(after - after[-1], error, 1)
    scatter = np.max(np.abs(error - (intercept + slope * (after - after[-1]))))
    if scatter > max(0.1 * abs(intercept), 0.5e-12):
        raise measures.MeasureError("released ring's error strays %.2f ps from a line over its "
                                   "window" % (scatter * 1e12))
    if abs(slope) > WAKE_RATE_TOL:
        raise measures.MeasureError("released ring runs %.2f %% away from the free ring"
                                   % (slope * 100))
    return float(intercept)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = measures._vector("values", values, 1)
    return float(values[np.argmax(np.abs(values))])


# detector on transistors

def wide_leads(tau_p, leads=SWEEP_LEADS):
    """The sweep's leads with its three outer points each side moved beyond the plateau edge.

    A wider pulse (doubled wire loads give 73 ps at tt) puts the plateaus outside the fixed
    sweep. The lock point lies up to 15 ps early of CENTRE, so the early points start that
    much further out. A lead beyond half a ring period (125 ps at 4.0 GHz) reads as a late
    one, so the points stay close to the plateau edge; at 106 ps (ss) no plateau is left.
    """
    tau_p = float(tau_p)
    if not tau_p > 0:
        raise measures.MeasureError("pulse width must be positive")
    beyond = 1e-12 * np.array([5.0, 15.0, 25.0])
    early = detector.CENTRE + 15e-12 + detector.PLATEAU * tau_p + beyond[::-1]
    late = detector.CENTRE - detector.PLATEAU * tau_p - beyond
    return np.concatenate((np.maximum(early, leads[:3]), leads[3:-3], np.minimum(late, leads[-3:])))

def measure_detector(corner):
    """The wide sweep at code 4 and the middle output: lock point, lock delay, pulse, bias
    levels, and the sweep's own Kpd of code 4 (kpd_wide) for the check of the gain blocks.

    Kpd is per radian of ring phase at N = 16, from the chord of charge per cycle against lead
    through GAIN_SPAN either side of the lock point. No Kpd that a bench reads comes from here:
    measure_kpd measures every code, code 4 included, by gain blocks.
    """
    try:
        lead, charge, extra = detector.charge_sweep(corner, CHECK_CODE, detector.V_OUT, SWEEP_LEADS,
                                                    "fit_sweep", GAIN_STEP)
    except measures.MeasureError as err:
        if "plateaus" not in str(err):
            raise
        _, tau_p = detector.timing(corner, CHECK_CODE, GAIN_STEP)
        print("fit_sweep: %s with a %.1f ps pulse, swept again wider" % (err, tau_p * 1e12))
        lead, charge, extra = detector.charge_sweep(corner, CHECK_CODE, detector.V_OUT,
                                                    wide_leads(tau_p), "fit_sweep_wide", GAIN_STEP)
    _, slope = detector.local_gain(lead + extra["lead_lock_s"], charge, GAIN_SPAN)
    return {"kpd_wide": {CHECK_CODE: slope / T_REF / detector.W_RING},
            "kpd_n": detector.N_RING,
            "lock_delay_s": extra["lock_delay_s"],
            "detector": {"lead_s": [float(x) for x in lead], "charge_c": [float(q) for q in charge],
                         "qsat_c": extra["qsat_c"], "tau_p_s": extra["tau_p_s"],
                         "linear_s": extra["linear_s"], "leak_a": extra["leak_a"],
                         "lead_lock_s": extra["lead_lock_s"], "centre_delay_s": extra["centre_delay_s"]},
            "bias": {"ibgm_a": extra["ibgm_a"]},
            "preset_v": [extra["vmid_v"], extra["vlo_v"], extra["vhi_v"]],
            "sweep_lock": {"lead_lock_s": extra["lead_lock_s"],
                           "centre_delay_s": extra["centre_delay_s"]}}


# droop in standby

def standby_droop(corner):
    """Filter droop in standby at 125 C from the standby bench."""
    try:
        import standby
    except ImportError:
        raise FitError("no standby bench (benches/standby.py), so no droop for the model") from None
    droop = float(standby.droop_v_per_s(corner))
    if not math.isfinite(droop):
        raise FitError("standby bench gave a droop that is not finite")
    return droop


# the whole fit

# what the model's settling run after a phase step reads: it runs from lock at the codes the
# logic sets, reads Kpd at the middle output voltage only and never stops the ring, so the gain
# runs and the wake runs are left out
SETTLING_LEFT_OUT = {
    "kpd": "not measured here: the loop bench measures gm code 4 and the codes the logic sets at the middle output, by gain blocks",
    "lock_bands": "not measured: the settling run holds one N",
    "wake_error_s": "not measured: the settling run never stops the ring",
    "wake_vtune_v": "not measured: the settling run never stops the ring",
    "helper": "not measured: the settling run holds the helper's pump off"}


def measure(corner, settling=False):
    """The fit dict of one corner. Keys that could not be measured are listed in "missing".

    settling: only the parts that the model's settling run reads (SETTLING_LEFT_OUT names
    the rest, which go into "missing").
    """
    fit = {"corner": corner.name, "vdd": corner.vdd, "missing": {}}

    fit.update(measure_detector(corner))

    bands, tuning = measure_tuning(corner, map_vctrl=fit["preset_v"][0])
    fit["bands"] = {band: points for band, points in bands.items()}
    fit["tuning"] = tuning
    point = measure_4g(corner, tuning, fit["preset_v"][0])
    fit.update({key: point[key] for key in ("band_4g", "vctrl_4g", "kvco_4g")})
    fit["bands"].setdefault(point["band_4g"], [])
    fit["bands"][point["band_4g"]] = sorted(fit["bands"][point["band_4g"]] + point["points"])

    # Kpd of the codes the logic sets at 4.0 GHz, at the outputs either side of its lock for the
    # jitter estimate and at the middle one for the behavioural runs, and of the acquire code;
    # the loop-gain bench judges every other N
    if not settling:
        settings = {code: bracket(fit["vctrl_4g"]) for code in lock_codes(fit)}
        settings.setdefault(ACQUIRE_CODE, (detector.V_OUT,))
        fit.update(measure_kpd(corner, fit, settings))

    if settling:
        fit["missing"].update(SETTLING_LEFT_OUT)
    else:
        wake = wake_runs(corner, point["band_4g"], point["vctrl_4g"], F_4G)
        try:
            fit["helper"] = helper.sense(corner)
        except (helper.BenchError, measures.MeasureError) as err:
            fit["missing"]["helper"] = str(err)
        fit["wake_error_s"] = worst(wake["errors"])
        fit["wake_vtune_v"] = wake["standby_vtune_v"]
        fit["wake"] = {"stop_s": wake["stops"], "error_s": wake["errors"], "hold_s": wake["hold"],
                       "short_error_s": wake["short_errors"], "state": wake["states"],
                       "position_s": wake["positions"], "restart_s": wake["restart"],
                       "rate": wake["rate"], "standby_vbank_v": wake["standby_vbank_v"]}

    fit["filter"] = filter_values(corner.netlist.read_text(), corner.params)

    try:
        fit["droop_v_per_s"] = standby_droop(corner)
    except FitError as err:
        fit["missing"]["droop_v_per_s"] = str(err)
    return fit


def check(fit):
    """Fail on any key of the fit interface that is missing."""
    absent = [key for key in INTERFACE if key not in fit]
    if absent:
        reasons = fit.get("missing", {})
        raise FitError("fit lacks %s" % "; ".join("%s (%s)" % (key, reasons.get(key, "not measured"))
                                                 for key in absent))


def write(fit, path):
    Path(path).write_text(json.dumps(fit, indent=1, sort_keys=True))
