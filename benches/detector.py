"""Sampling detector (pulser, sampler, gm) charge per reference cycle against sampling offset."""

import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_RING = 16
F_RING = N_RING * F_REF
W_RING = 2 * math.pi * F_RING
EDGE = 20e-12
R_REF = 100
R_RING = 200
RING_LOW, RING_HIGH = 0.0, 0.5
IBIAS = 6e-6
V_OUT = 0.30
STEP = 5e-12
SPAN = 95e-12
# The lock point sits with the ring 18 to 37 ps ahead of the pulse centre, so the sweep is
# centred 25 ps ahead. It must stay inside half a ring period (125 ps) of the pulse centre,
# or the nearest crossing jumps to the next ring cycle.
CENTRE = 25e-12
SETTLE_CYCLES = 2
TIMING_CYCLES = 3
LINEAR_TOL = 0.05
PLATEAU = 0.75


def code_bits(code):
    if not 1 <= code <= 7:
        raise ValueError("gm code %r is outside 1 to 7" % (code,))
    return [(code >> k) & 1 for k in range(3)]


def ref_pwl(edges, vdd):
    """Reference source with 20 ps edges, high for half a period after each rising edge."""
    points = [(0.0, 0.0)]
    for t in edges:
        for time, level in ((t - EDGE / 2, 0), (t + EDGE / 2, vdd),
                            (t + T_REF / 2 - EDGE / 2, vdd), (t + T_REF / 2 + EDGE / 2, 0)):
            points.append((time, level))
    return " ".join("%.6e %.4g" % point for point in points)


def deck(corner, code, edges, t_stop, name):
    vdd = corner.vdd
    bits = code_bits(code)
    middle = (RING_LOW + RING_HIGH) / 2
    swing = (RING_HIGH - RING_LOW) / 2
    gm_pins = "\n".join("vgm%d gm%d 0 %s" % (k, k, "{vdd}" if bit else "0")
                        for k, bit in enumerate(bits))
    # The hold nodes float in DC while the pulse is low and the operating point does not
    # converge, so the run starts with uic and settles well before the first reference edge.
    return f"""
.options method=trap minbreak=0.1p

* supplies and controls
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 {{vdd}}
{gm_pins}
ibias vdd ibias {IBIAS:.6g}

* reference through its source impedance
vrefsrc refsrc 0 pwl({ref_pwl(edges, vdd)})
rref refsrc ref {R_REF}

* ring stand-in: anti-phase sines through the ring's output resistance
vringp ringp 0 sin({middle} {swing} {F_RING:.6g} 0 0 0)
vringn ringn 0 sin({middle} {-swing} {F_RING:.6g} 0 0 0)
rringp ringp inp {R_RING}
rringn ringn inn {R_RING}

* detector chain, with refb loaded by the flip-flop clocks it drives (about 2 fF)
xpulser vdd vss ref en pulse pulseb refb pulser
xsampler vdd vss inp inn pulse pulseb en vsp vsn sampler
xgm vdd vss vsp vsn pulse gm0 gm1 gm2 ibias en iout gm
crefb refb vss 2f
vhold iout 0 {V_OUT}

.tran 1p {t_stop:.6g} 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(refsrc) v(pulse) v(ringp) v(ringn) i(vhold)
.endc
"""


def simulate(corner, code, edges, t_stop, name):
    spice.run(corner, name, deck(corner, code, edges, t_stop, name))
    return spice.read_wrdata(corner.folder / (name + ".dat"))


def pulses(t, pulse, edges, vdd):
    """Rise and fall time of the pulse that follows each reference edge."""
    rises = measure.crossings(t, pulse, vdd / 2, "rise")
    falls = measure.crossings(t, pulse, vdd / 2, "fall")
    start, end = [], []
    for edge in edges:
        after = rises[(rises > edge) & (rises < edge + T_REF / 2)]
        if after.size != 1:
            raise measure.MeasureError("%d pulses after the reference edge at %.4g s"
                                       % (after.size, edge))
        following = falls[falls > after[0]]
        if following.size == 0 or following[0] > edge + T_REF / 2:
            raise measure.MeasureError("pulse after %.4g s never ends" % edge)
        start.append(after[0])
        end.append(following[0])
    return np.array(start), np.array(end)


def ring_leads(centres, ring_edges):
    """Pulse centre minus the nearest rising ring crossing: positive when the ring is early."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    if ring_edges.size < 2:
        raise measure.MeasureError("too few ring crossings")
    nearest = np.abs(centres[:, None] - ring_edges[None, :]).argmin(axis=1)
    return centres - ring_edges[nearest]


def leakage(t, current, edges):
    """Worst mean output current over the second half of each reference period."""
    worst = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        window = (t >= start + T_REF / 2) & (t <= stop - 0.1e-9)
        if np.count_nonzero(window) < 2:
            raise measure.MeasureError("no samples in the quiet half after %.4g s" % start)
        mean = np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
        worst = max(worst, abs(mean))
    return worst


def zero_crossing(x, y):
    """x where y falls through zero, the sign change closest to the middle of the sweep."""
    order = np.argsort(x)
    x, y = x[order], y[order]
    index = np.flatnonzero((y[:-1] > 0) & (y[1:] <= 0))
    if index.size == 0:
        raise measure.MeasureError("charge never changes from sourcing to sinking")
    k = index[np.argmin(np.abs(x[index] - np.median(x)))]
    return x[k] + y[k] * (x[k + 1] - x[k]) / (y[k] - y[k + 1])


def analyse(lead, charge, tau_p):
    """Lock point, saturated charge, linear range and gain of a charge sweep.

    lead is the ring crossing ahead of the pulse centre (s), charge is sourced charge per
    cycle (C). Returns lead_lock (s), qsat (C), linear half-width (s), slope (C/s) and the
    lead relative to lock of every point.
    """
    lead = np.asarray(lead, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if lead.size != charge.size or lead.size < 9:
        raise measure.MeasureError("sweep needs at least 9 matching points")
    if not (np.all(np.isfinite(lead)) and np.all(np.isfinite(charge))):
        raise measure.MeasureError("sweep holds a value that is not finite")
    tau_p = float(tau_p)
    if not tau_p > 0:
        raise measure.MeasureError("pulse width must be positive")

    # lock point: sourcing falls to sinking as the ring moves from early to late
    lead_lock = -zero_crossing(-lead, charge)
    x = lead - lead_lock

    # saturation from the plateaus most of a pulse width either side
    early = charge[x > PLATEAU * tau_p]
    late = charge[x < -PLATEAU * tau_p]
    if early.size < 3 or late.size < 3:
        raise measure.MeasureError("sweep does not reach both plateaus")
    qsat = (early.mean() - late.mean()) / 2

    # the three points nearest lock set the gain at least; the span grows while the next
    # point lies on the line fitted so far
    spans = np.sort(np.abs(x))
    half = spans[2]
    slope = measure.linear_gain(x, charge, half)
    for span in spans[3:]:
        inside = np.abs(x) <= half
        added = (np.abs(x) > half) & (np.abs(x) <= span)
        line = charge[inside].mean() + slope * (x[added] - x[inside].mean())
        if np.max(np.abs(charge[added] - line)) > LINEAR_TOL * abs(qsat):
            break
        half = span
        slope = measure.linear_gain(x, charge, half)
    if slope <= 0:
        raise measure.MeasureError("charge does not fall as the ring moves late at the lock point")
    return {"lead_lock": lead_lock, "qsat": qsat, "linear_half": half, "slope": slope,
            "relative": x}


def timing(corner, code):
    """Delay from a reference edge to the pulse centre, and the pulse width."""
    edges = 1e-9 + T_REF * np.arange(TIMING_CYCLES)
    wave = simulate(corner, code, edges, edges[-1] + T_REF / 2, "detector_timing")
    start, end = pulses(wave["time"], wave["v(pulse)"], edges, corner.vdd)
    return float(np.mean((start + end) / 2 - edges)), float(np.mean(end - start))


def charge_sweep(corner, code=4):
    """Charge per reference cycle against the ring's lead on the detector's lock point.

    Returns (offsets_s, charges_c, extra). An offset is the ring crossing's lead, in seconds
    and relative to the lock point (positive: ring early). A charge is sourced into the
    filter (positive: gm sources). extra holds the figures of the sweep.
    """
    centre_delay, _ = timing(corner, code)

    # ring crossings every 4 ns from t_first; each reference edge moves by STEP against them
    t_first = 2e-9
    sweep = CENTRE + np.arange(SPAN, -SPAN - STEP / 2, -STEP)
    wanted = np.concatenate((np.full(SETTLE_CYCLES, sweep[0]), sweep))
    crossings = t_first + T_REF * np.arange(wanted.size + 1)
    edges = crossings - centre_delay + np.append(wanted, 0.0)
    t_stop = edges[-1] + 0.2e-9
    wave = simulate(corner, code, edges, t_stop, "detector_sweep")
    return sweep_figures(wave, corner.vdd, code, edges.size)


def sweep_figures(wave, vdd, code, count):
    """Offsets, charges and figures of a simulated sweep with count reference edges."""
    t = wave["time"]

    # edges and pulses as simulated
    ref_edges = measure.crossings(t, wave["v(refsrc)"], vdd / 2, "rise")
    if ref_edges.size != count:
        raise measure.MeasureError("%d reference edges simulated, %d placed"
                                   % (ref_edges.size, count))
    start, end = pulses(t, wave["v(pulse)"], ref_edges[:-1], vdd)
    centres = (start + end) / 2
    tau_p = float(np.mean(end - start))
    ring_edges = measure.crossings(t, wave["v(ringp)"] - wave["v(ringn)"], 0.0, "rise")
    lead = ring_leads(centres, ring_edges)
    charge = measure.charge_per_cycle(t, wave["i(vhold)"], ref_edges)

    keep = slice(SETTLE_CYCLES, None)
    lead, charge = lead[keep], charge[keep]
    fit = analyse(lead, charge, tau_p)
    extra = {
        "kpd_a_per_rad": fit["slope"] / T_REF / W_RING,
        "qsat_c": fit["qsat"],
        "linear_s": fit["linear_half"],
        "linear_rad": fit["linear_half"] * W_RING,
        "tau_p_s": tau_p,
        "offset_s": -fit["lead_lock"],
        "lock_delay_s": float(np.mean(centres - ref_edges[:-1])) - fit["lead_lock"],
        "pulse_rise_s": float(np.mean(start - ref_edges[:-1])),
        "leak_a": leakage(t, wave["i(vhold)"], ref_edges[keep]),
        "itail_a": code * IBIAS,
    }
    return fit["relative"], charge, extra


def main():
    corner = spice.Corner()
    offsets, charges, extra = charge_sweep(corner)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.emit("kpd_ua_per_rad", extra["kpd_a_per_rad"] * 1e6)
    spice.emit("qsat_fc", extra["qsat_c"] * 1e15)
    spice.emit("linear_ps", extra["linear_s"] * 1e12)
    spice.emit("tau_p_ps", extra["tau_p_s"] * 1e12)
    spice.emit("offset_ps", extra["offset_s"] * 1e12)
    spice.emit("leak_na", extra["leak_a"] * 1e9)
    spice.emit("cpu_s", usage.ru_utime + usage.ru_stime)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, ValueError) as err:
        print("detector bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
