#!/usr/bin/env python3
"""Linear model of the sampling loop: crossover, -3 dB bandwidth, peaking and phase margin."""

import argparse
import json
import math
import numbers
import sys
from dataclasses import dataclass, replace
from math import factorial
from pathlib import Path

import numpy as np

TREF = 4e-9
N_MEASURED = 16
N_RANGE = range(12, 19)


class LoopError(ValueError):
    pass


def _finite(value):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and math.isfinite(value))


@dataclass(frozen=True)
class Filter:
    """Loop filter: C2 beside R1 + C1 on iin, then R3 into C3 on vctrl."""

    r1: float = 5e3
    c1: float = 45e-12
    c2: float = 0.9e-12
    r3: float = 5e3
    c3: float = 0.15e-12

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3"):
            value = getattr(self, name)
            if not _finite(value) or value < 0:
                raise LoopError("filter %s must be a finite value of 0 or more" % name)
        if self.r1 <= 0 or self.c1 <= 0:
            raise LoopError("filter needs R1 and C1 above zero")

    def scaled(self, rscale=1.0, cscale=1.0):
        for name, scale in (("rscale", rscale), ("cscale", cscale)):
            if not _finite(scale) or scale <= 0:
                raise LoopError("%s must be positive" % name)
        return replace(self, r1=self.r1 * rscale, r3=self.r3 * rscale,
                       c1=self.c1 * cscale, c2=self.c2 * cscale, c3=self.c3 * cscale)

    @property
    def tau_zero(self):
        return self.r1 * self.c1

    def polynomials(self):
        """Numerator and denominator of vctrl / iin in s, highest power first.

        This is the whole ladder, so C3 loads iin through R3.
        """
        c12 = self.c1 + self.c2
        tau_one = self.r1 * self.c1
        tau_three = self.r3 * self.c3
        numerator = np.array([tau_one, 1.0])
        denominator = np.array([tau_one * tau_three * self.c2,
                                tau_one * (self.c2 + self.c3) + tau_three * c12,
                                c12 + self.c3, 0.0])
        return numerator, denominator

    def transimpedance(self, f):
        """vctrl over the current into iin, in ohms."""
        numerator, denominator = self.polynomials()
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def phase_deg(self, f):
        """Unwrapped phase of the transimpedance, from -90 degrees at low frequency."""
        # The quadratic left after the integrator has positive coefficients, so its imaginary
        # part stays positive and atan2 of it runs from 0 to 180 degrees without a wrap.
        numerator, denominator = self.polynomials()
        w = 2 * np.pi * np.asarray(f, dtype=float)
        a2, a1, a0 = denominator[:3]
        radians = (np.arctan(w * numerator[0]) - np.pi / 2
                   - np.arctan2(a1 * w, a0 - a2 * w ** 2))
        return np.degrees(radians)


def _check_gains(kpd, kvco, tref):
    for name, value in (("Kpd", kpd), ("Kvco", kvco), ("Tref", tref)):
        if not _finite(value):
            raise LoopError("%s must be a finite number, got %r" % (name, value))
    if kpd <= 0:
        raise LoopError("Kpd must be positive, got %g A/rad" % kpd)
    # the detector sources current into the filter when the ring is early, which
    # is negative feedback only with the ring's negative Kvco
    if kvco >= 0:
        raise LoopError("Kvco must be negative (higher vctrl, slower ring), got %g Hz/V" % kvco)
    if tref < 0:
        raise LoopError("Tref must not be negative")


def open_loop(f, kpd, kvco, filt=Filter(), tref=TREF):
    """Open-loop gain G at frequencies f (Hz), Kpd in A per radian of ring phase."""
    _check_gains(kpd, kvco, tref)
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    return (kpd * filt.transimpedance(f) * 2 * np.pi * abs(kvco) / s
            * np.exp(-s * tref / 2))


def _phase_deg(f, filt, tref):
    """Unwrapped phase of G: the filter, the ring's integrator and the sampling delay."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return filt.phase_deg(f) - 90 - np.degrees(w * tref / 2)


def _pade(delay, order):
    """Numerator and denominator (highest power first) of exp(-s delay)."""
    coefficients = [factorial(2 * order - k) * factorial(order)
                    / (factorial(2 * order) * factorial(k) * factorial(order - k)) * delay ** k
                    for k in range(order + 1)]
    numerator = [c * (-1) ** k for k, c in enumerate(coefficients)][::-1]
    return np.array(numerator), np.array(coefficients[::-1])


def closed_loop_poles(kpd, kvco, filt=Filter(), tref=TREF, scale_hz=1e6, order=6):
    """Poles of G/(1+G) in Hz (s / 2 pi), with a Pade delay of the given order."""
    _check_gains(kpd, kvco, tref)
    w0 = 2 * np.pi * scale_hz
    numerator, denominator = filt.polynomials()

    # polynomials in x = s / w0, scaled by their x^2 term, keep the coefficients near one
    def in_x(poly):
        return poly * w0 ** np.arange(poly.size - 1, -1, -1)

    plant_den = in_x(np.polymul([1, 0], denominator))
    plant_num = kpd * 2 * np.pi * abs(kvco) * in_x(numerator)
    delay_num, delay_den = _pade(tref / 2 * w0, order)
    characteristic = np.polyadd(np.polymul(plant_den, delay_den),
                                np.polymul(plant_num, delay_num)) / plant_den[-3]
    return np.roots(np.trim_zeros(characteristic, "f")) * scale_hz


def _bisect(function, low, high, steps=80):
    """Root of function between low and high by geometric bisection."""
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low, f_low = middle, function(middle)
        else:
            high = middle
    return math.sqrt(low * high)


def closed_loop_metrics(kpd, kvco, filt=Filter(), tref=TREF):
    """Crossover, -3 dB bandwidth and peaking of G/(1+G), and the phase margin."""
    _check_gains(kpd, kvco, tref)

    # |G| falls monotonically, so the crossover is one root
    def log_gain(f):
        return math.log(abs(open_loop(f, kpd, kvco, filt, tref)))

    if log_gain(1.0) <= 0 or log_gain(1e12) >= 0:
        raise LoopError("no unity-gain crossover between 1 Hz and 1 THz")
    crossover = _bisect(log_gain, 1.0, 1e12, steps=120)
    phase_margin = 180 + float(_phase_deg(crossover, filt, tref))

    poles = closed_loop_poles(kpd, kvco, filt, tref, scale_hz=crossover)
    if phase_margin <= 0 or np.any(poles.real >= 0):
        raise LoopError("closed loop is unstable (phase margin %.1f degrees)" % phase_margin)

    def closed_db(f):
        gain = open_loop(f, kpd, kvco, filt, tref)
        return 20 * np.log10(np.abs(gain / (1 + gain)))

    # the gain is near 1 well below crossover and falls well above it
    grid = crossover * np.logspace(-4, 3, 7001)
    level = closed_db(grid)
    half_power = -10 * math.log10(2)
    below = np.flatnonzero(level < half_power)
    if below.size == 0 or below[0] == 0:
        raise LoopError("closed loop never falls through -3 dB near the crossover")
    k = below[0]
    bandwidth = _bisect(lambda f: float(closed_db(f)) - half_power, grid[k - 1], grid[k])

    # golden-section search around the highest grid point
    top = int(np.argmax(level))
    low, high = grid[max(top - 1, 0)], grid[min(top + 1, grid.size - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if closed_db(left) > closed_db(right):
            high = right
        else:
            low = left
    peaking = max(float(level[top]), float(closed_db((low + high) / 2)))

    return {"crossover_hz": crossover, "bandwidth_hz": bandwidth,
            "peaking_db": peaking, "phase_margin_deg": phase_margin}


def kpd_at(kpd_measured, n, n_measured=N_MEASURED):
    """Kpd at divide ratio n from one measured at n_measured (Kpd = Itail / (pi N))."""
    for name, value in (("N", n), ("measured N", n_measured)):
        if (isinstance(value, bool) or not isinstance(value, (int, float, np.integer))
                or value not in N_RANGE):
            raise LoopError("%s must be an integer from 12 to 18, got %s" % (name, value))
    if not _finite(kpd_measured) or kpd_measured <= 0:
        raise LoopError("Kpd must be positive, got %s A/rad" % kpd_measured)
    return kpd_measured * n_measured / n


def sweep(kpd_measured, kvco, ns=(12, 16, 18), n_measured=N_MEASURED, filt=Filter(), tref=TREF):
    """Metrics at each N, with Kvco held at its measured value."""
    if not ns:
        raise LoopError("no N given")
    return {int(n): closed_loop_metrics(kpd_at(kpd_measured, n, n_measured), kvco, filt, tref)
            for n in sorted(set(ns))}


# command line

def _read_gains(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError("gain file %s not found" % path)
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as err:
        raise LoopError("gain file %s is not JSON (%s)" % (path, err)) from None
    if not isinstance(data, dict):
        raise LoopError("gain file %s holds no object" % path)
    values = []
    for key in ("kpd_a_per_rad", "kvco_hz_per_v", "n_measured"):
        value = data.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise LoopError("gain file %s: %s missing or not a number" % (path, key))
        values.append(float(value))
    return values


def _join_numbers(argv):
    """Attach each numeric value to its option, as in --kvco=-2e9."""
    # argparse takes "-2e9" for an option name, so a negative Kvco in
    # exponent form would be refused
    joined = []
    for token in argv:
        if joined and joined[-1] in ("--kpd", "--kvco", "--rscale", "--cscale"):
            try:
                float(token)
            except ValueError:
                pass
            else:
                joined[-1] += "=" + token
                continue
        joined.append(token)
    return joined


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Bandwidth, peaking and phase margin of the linear sampling loop.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--kpd", type=float, metavar="A_PER_RAD",
                        help="detector gain per radian of ring phase, measured at --n-measured")
    source.add_argument("--from", dest="gains", metavar="FILE.json",
                        help="file with kpd_a_per_rad, kvco_hz_per_v and n_measured")
    parser.add_argument("--kvco", type=float, metavar="HZ_PER_V",
                        help="ring gain, negative (with --kpd)")
    parser.add_argument("--n-measured", type=int, default=N_MEASURED,
                        help="N at which --kpd was measured (default 16)")
    parser.add_argument("--n", type=int, nargs="+", default=[12, 16, 18], help="divide ratios")
    parser.add_argument("--rscale", type=float, default=1.0)
    parser.add_argument("--cscale", type=float, default=1.0)
    args = parser.parse_args(_join_numbers(sys.argv[1:] if argv is None else argv))

    try:
        if args.gains is not None:
            if args.kvco is not None:
                raise LoopError("--kvco comes from the gain file with --from")
            kpd, kvco, n_measured = _read_gains(args.gains)
        else:
            if args.kvco is None:
                raise LoopError("--kpd needs --kvco")
            kpd, kvco, n_measured = args.kpd, args.kvco, args.n_measured
        filt = Filter().scaled(args.rscale, args.cscale)
        results = sweep(kpd, kvco, args.n, n_measured, filt)
    except LoopError as err:
        parser.error(str(err))

    lines = []
    for n, metrics in results.items():
        lines += [("crossover_mhz_n%d" % n, metrics["crossover_hz"] / 1e6),
                  ("bandwidth_mhz_n%d" % n, metrics["bandwidth_hz"] / 1e6),
                  ("peaking_db_n%d" % n, metrics["peaking_db"]),
                  ("phase_margin_deg_n%d" % n, metrics["phase_margin_deg"])]
    bandwidths = [metrics["bandwidth_hz"] / 1e6 for metrics in results.values()]
    lines += [("bw_min_mhz", min(bandwidths)), ("bw_max_mhz", max(bandwidths)),
              ("peaking_db", max(metrics["peaking_db"] for metrics in results.values()))]
    for name, value in lines:
        if not math.isfinite(value):
            parser.error("%s is not finite" % name)
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
