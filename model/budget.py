"""Random-jitter estimate of the sampling loop from the ring's ISF and device noise."""

import math
import numbers
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

F_LOW = 1e6
F_HIGH = 100e6
POINTS_PER_DECADE = 200


class BudgetError(ValueError):
    pass


# input checks

def _array(name, values, least=1):
    if values is None:
        raise BudgetError("%s is missing" % name)
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise BudgetError("%s is not a list of numbers" % name) from None
    if array.ndim != 1 or array.size < least:
        raise BudgetError("%s needs at least %d values in one dimension" % (name, least))
    if not np.all(np.isfinite(array)):
        raise BudgetError("%s holds a value that is not finite" % name)
    return array


def _number(name, value, positive=False, nonzero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BudgetError("%s is not a number: %r" % (name, value))
    value = float(value)
    if not math.isfinite(value):
        raise BudgetError("%s is not finite" % name)
    if positive and value <= 0:
        raise BudgetError("%s must be positive, got %g" % (name, value))
    if nonzero and value == 0:
        raise BudgetError("%s must not be zero" % name)
    return value


def _spectrum(name, f, psd):
    f = _array("%s frequencies" % name, f, 2)
    psd = _array(name, psd, 2)
    if f.size != psd.size:
        raise BudgetError("%s has %d values for %d frequencies" % (name, psd.size, f.size))
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BudgetError("%s frequencies must be positive and rising" % name)
    if np.any(psd < 0):
        raise BudgetError("%s has a negative density" % name)
    return f, psd


# integration

def offset_grid(f_low=F_LOW, f_high=F_HIGH, per_decade=POINTS_PER_DECADE):
    """Offset frequencies spaced evenly in log f over the integration band."""
    f_low = _number("f_low", f_low, positive=True)
    f_high = _number("f_high", f_high, positive=True)
    if f_high <= f_low:
        raise BudgetError("band %g to %g Hz is empty" % (f_low, f_high))
    count = max(int(math.ceil(per_decade * math.log10(f_high / f_low))), 2) + 1
    return np.geomspace(f_low, f_high, count)


def integrate(f, psd, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a density over f_low to f_high, power law between the given points."""
    f, psd = _spectrum("density", f, psd)
    if f[0] > f_low * (1 + 1e-9) or f[-1] < f_high * (1 - 1e-9):
        raise BudgetError("density covers %g to %g Hz, not the band %g to %g Hz"
                          % (f[0], f[-1], f_low, f_high))
    grid = offset_grid(f_low, f_high, 2000)
    if np.all(psd > 0):
        values = np.exp(np.interp(np.log(grid), np.log(f), np.log(psd)))
    else:
        values = np.interp(grid, f, psd)
    return float(np.trapezoid(values, grid))


def rms_jitter(f, l_ssb, f0, f_low=F_LOW, f_high=F_HIGH):
    """rj = sqrt(2 * integral of L(f) df) / (2 pi f0), with L the single-sideband noise in 1/Hz."""
    f0 = _number("f0", f0, positive=True)
    return math.sqrt(2 * integrate(f, l_ssb, f_low, f_high)) / (2 * math.pi * f0)


def dbc_per_hz(l_ssb):
    return 10 * np.log10(np.asarray(l_ssb, dtype=float))


# impulse sensitivity

def isf_from_kicks(shifts, charges):
    """Phase shift per unit of injected charge, h = delta phi / delta q, in rad/C."""
    shifts = _array("phase shifts", shifts, 1)
    charges = _array("kick charges", charges, 1)
    if shifts.size != charges.size:
        raise BudgetError("%d phase shifts for %d kicks" % (shifts.size, charges.size))
    if np.any(charges == 0):
        raise BudgetError("a kick has no charge")
    return shifts / charges


def cycle_weights(phases):
    """Weights of points at the given phases (fractions of a cycle) for a mean over the cycle.

    Each point stands for half the distance to its neighbours on either side, wrapping
    around the cycle, so evenly spread points weigh alike.
    """
    phases = _array("phases", phases, 3)
    if np.any(phases < 0) or np.any(phases >= 1):
        raise BudgetError("phases must lie in [0, 1) of a cycle")
    order = np.argsort(phases)
    sorted_phases = phases[order]
    if np.any(np.diff(sorted_phases) <= 0):
        raise BudgetError("two points share one phase")
    after = np.roll(sorted_phases, -1)
    after[-1] += 1
    before = np.roll(sorted_phases, 1)
    before[0] -= 1
    weights = np.empty_like(phases)
    weights[order] = (after - before) / 2
    return weights


def cycle_mean(phases, values):
    values = _array("values", values, 3)
    weights = cycle_weights(phases)
    if values.size != weights.size:
        raise BudgetError("%d values for %d phases" % (values.size, weights.size))
    return float(np.sum(weights * values))


def isf_rms(phases, isf):
    return math.sqrt(cycle_mean(phases, np.square(_array("isf", isf, 3))))


def isf_mean(phases, isf):
    return cycle_mean(phases, isf)


# open-loop phase noise of the ring

def ring_phase_noise(f, phases, isf, white, slow=None, nodes=8):
    """Single-sided phase noise S_phi(f) of the free ring in rad^2/Hz.

    isf: h(x) in rad/C at each phase x of one node; white: the node's white noise current
    density in A^2/Hz at each phase; slow: optional array (phases x f) of the part of the
    density that changes slowly against the cycle. White noise enters through the mean of
    h^2 S, slow noise through the square of the mean of h sqrt(S):

        S_phi(f) = nodes * (<h^2 S_white> + <h sqrt(S_slow(f))>^2) / (2 pi f)^2

    nodes counts the nodes that share the ISF and noise, shifted in phase, with noise that
    is uncorrelated from node to node.
    """
    f = _array("offset frequencies", f, 1)
    if np.any(f <= 0):
        raise BudgetError("offset frequencies must be positive")
    isf = _array("isf", isf, 3)
    white = _array("white noise", white, 3)
    if not (isf.size == white.size == np.size(phases)):
        raise BudgetError("isf, noise and phases differ in length")
    if np.any(white < 0):
        raise BudgetError("white noise density is negative")
    if isinstance(nodes, bool) or not isinstance(nodes, (int, np.integer)) or nodes < 1:
        raise BudgetError("nodes must be a positive integer")
    rate = cycle_mean(phases, isf ** 2 * white)
    if slow is not None:
        slow = np.asarray(slow, dtype=float)
        if slow.shape != (isf.size, f.size) or not np.all(np.isfinite(slow)) or np.any(slow < 0):
            raise BudgetError("slow noise must be non-negative, one row a phase and one column "
                              "an offset frequency")
        weights = cycle_weights(phases)
        rate = rate + (weights @ (isf[:, None] * np.sqrt(slow))) ** 2
    return nodes * rate / (2 * np.pi * f) ** 2


def vctrl_phase_noise(f, kvco, s_v):
    """S_phi of the free ring driven by a voltage noise S_v (V^2/Hz) on its control input.

    The frequency moves by Kvco v, so S_phi = (2 pi Kvco)^2 S_v / (2 pi f)^2 = (Kvco / f)^2 S_v.
    """
    f = _array("offset frequencies", f, 1)
    kvco = _number("Kvco", kvco, nonzero=True)
    s_v = np.broadcast_to(np.asarray(s_v, dtype=float), f.shape)
    if not np.all(np.isfinite(s_v)) or np.any(s_v < 0):
        raise BudgetError("control noise density must be finite and not negative")
    return (kvco / f) ** 2 * s_v


def sampled_phase_noise(sigma_phi, f_ref):
    """White S_phi of one independent phase error of sigma_phi rad rms per reference cycle.

    The variance spreads evenly from 0 to f_ref / 2, so S_phi = 2 sigma^2 / f_ref.
    """
    sigma_phi = _number("sigma_phi", sigma_phi)
    f_ref = _number("f_ref", f_ref, positive=True)
    if sigma_phi < 0:
        raise BudgetError("sigma_phi must not be negative")
    return 2 * sigma_phi ** 2 / f_ref


def current_phase_noise(s_i, kpd):
    """Detector current noise S_i (A^2/Hz) referred to ring phase: S_i / Kpd^2."""
    kpd = _number("Kpd", kpd, positive=True)
    s_i = np.asarray(s_i, dtype=float)
    if not np.all(np.isfinite(s_i)) or np.any(s_i < 0):
        raise BudgetError("detector current noise must be finite and not negative")
    return s_i / kpd ** 2


# 1/f corners

def flicker_corner(f, psd, f_white, ratio=2.0):
    """Frequency below which a density rises above ratio times its level at f_white.

    With the default ratio of 2 this is fc for a density W (1 + fc / f). Where the density
    crosses that level more than once, the highest crossing under f_white counts. Points are
    joined as power laws.
    """
    f, psd = _spectrum("density", f, psd)
    f_white = _number("white reference", f_white, positive=True)
    ratio = _number("ratio", ratio, positive=True)
    if ratio <= 1:
        raise BudgetError("ratio must exceed 1, got %g" % ratio)
    if not f[0] * 10 < f_white <= f[-1]:
        raise BudgetError("white reference %g Hz must lie in %g to %g Hz, a decade above its "
                          "lowest point" % (f_white, f[0], f[-1]))
    if np.any(psd <= 0):
        raise BudgetError("density must be positive for a corner")

    log_f, log_psd = np.log(f), np.log(psd)
    white = math.exp(np.interp(math.log(f_white), log_f, log_psd))
    level = ratio * white

    # The decade under the reference must still be near the floor, or the density there is
    # not white and a corner read against it means nothing.
    rise = math.exp(np.interp(math.log(f_white / 10), log_f, log_psd)) / white
    if rise > math.sqrt(ratio):
        raise BudgetError("density a decade under %g Hz is %.3g times its level there, so it has "
                          "no white floor" % (f_white, rise))
    under = f < f_white
    above = np.flatnonzero(under & (psd > level))
    if above.size == 0:
        raise BudgetError("density stays under %g times its white level down to %g Hz, so its "
                          "corner lies below the sweep" % (ratio, f[0]))

    k = above[-1]
    if psd[k + 1] > level:
        raise BudgetError("density stays above %g times its white level up to %g Hz"
                          % (ratio, f[k + 1]))
    step = (math.log(level) - log_psd[k]) / (log_psd[k + 1] - log_psd[k])
    return float(math.exp(log_f[k] + step * (log_f[k + 1] - log_f[k])))


def phase_noise_flicker3_corner(f, s_phi, f_white, ratio=2.0):
    """Offset below which phase noise S_phi turns from 1/f^2 to 1/f^3.

    This is the corner of f^2 S_phi, which is flat where S_phi falls as 1/f^2; for
    S_phi = A (1 + fc / f) / f^2 it is fc.
    """
    f, s_phi = _spectrum("phase noise", f, s_phi)
    return flicker_corner(f, f ** 2 * s_phi, f_white, ratio)


# closed-loop shaping

def loop_transfers(f, kpd, kvco, filt, tref):
    """H = G / (1 + G), the low-pass that input-referred detector noise sees, and
    E = 1 / (1 + G) = 1 - H, the high-pass that the ring's and the control voltage's noise see."""
    f = _array("offset frequencies", f, 1)
    try:
        gain = loop.open_loop(f, kpd, kvco, filt, tref)
    except loop.LoopError as err:
        raise BudgetError("loop: %s" % err) from None
    return gain / (1 + gain), 1 / (1 + gain)


def shaped(f, kpd, kvco, filt, tref, ring=None, detector=None):
    """Output phase noise of open-loop ring noise and of noise referred to the detector input."""
    low_pass, high_pass = loop_transfers(f, kpd, kvco, filt, tref)
    out = np.zeros(np.size(f))
    if ring is not None:
        out = out + np.abs(high_pass) ** 2 * np.broadcast_to(np.asarray(ring, float), out.shape)
    if detector is not None:
        out = out + np.abs(low_pass) ** 2 * np.broadcast_to(np.asarray(detector, float), out.shape)
    return out


def jitter_by_source(f, s_phi_out, f0, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter of each source's output phase noise and of their sum, in seconds.

    s_phi_out: {source: S_phi(f)} single-sided in rad^2/Hz, so L = S_phi / 2.
    """
    if not isinstance(s_phi_out, dict) or not s_phi_out:
        raise BudgetError("no noise sources")
    result = {}
    total = np.zeros(np.size(f))
    for name, s_phi in s_phi_out.items():
        f, s_phi = _spectrum(name, f, s_phi)
        result[name] = rms_jitter(f, s_phi / 2, f0, f_low, f_high)
        total = total + s_phi
    result["total"] = rms_jitter(f, total / 2, f0, f_low, f_high)
    return result
