"""Sampling detector (pulser, sampler, gm) charge per reference cycle against sampling offset."""

import math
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
V_OUT = 0.30
V_OUTS = (0.15, 0.30, 0.45)
OUTPUT_RAMP = 100e-12
MAX_STEP = 2e-12
STEP = 5e-12
SPAN = 95e-12
# The lock point sits with the ring 18 to 37 ps ahead of the pulse centre, so the sweep is
# centred 25 ps ahead. It must stay inside half a ring period (125 ps) of the pulse centre,
# or the nearest crossing jumps to the next ring cycle.
CENTRE = 25e-12
SETTLE_CYCLES = 2
T_FIRST = 2e-9
TIMING_CYCLES = 3
LINEAR_TOL = 0.05
PLATEAU = 0.75
# The gm's mirror diodes start each pulse from where the last pulse left them, so the first
# cycle at a new ring advance still carries part of the previous one's charge (8 to 19 % of Kpd at ff,
# up to 5 % at tt, none at ss). The gain blocks hold each ring advance for two cycles and read the second.
DWELL = 2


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


def steps_pwl(values, starts, ramp):
    """PWL pairs that hold each value from its start time, moving over ramp."""
    pairs = [(0.0, values[0])]
    for before, value, start in zip(values[:-1], values[1:], starts[1:]):
        pairs += [(start, before), (start + ramp, value)]
    return " ".join("%.6e %.6g" % pair for pair in pairs)


def deck(corner, settings, edges, t_stop, name, max_step=MAX_STEP):
    """settings: (start time, gm code, output voltage) in time order, the first at zero."""
    vdd = corner.vdd
    starts = [float(start) for start, _, _ in settings]
    if not starts or starts[0] != 0 or any(b <= a for a, b in zip(starts, starts[1:])):
        raise ValueError("settings must start at zero and run forward in time")
    codes = [code_bits(code) for _, code, _ in settings]
    outputs = [float(v_out) for _, _, v_out in settings]
    if not all(0 < v < vdd for v in outputs):
        raise ValueError("gm output voltages %s lie outside the supply" % outputs)
    middle = (RING_LOW + RING_HIGH) / 2
    swing = (RING_HIGH - RING_LOW) / 2
    gm_pins = "\n".join("vgm%d gm%d 0 pwl(%s)" % (k, k, steps_pwl([vdd * bits[k] for bits in codes],
                                                                     starts, EDGE))
                         for k in range(3))
    # The hold nodes float in DC while the pulse is low and the operating point does not
    # converge, so the run starts with uic and settles well before the first reference edge.
    return f"""
.options method=trap minbreak=0.1p

* supplies and controls
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 {{vdd}}
{gm_pins}

* bias cell, preset string on as in band search, with its charge-pump and hold-buffer loads;
* vam_gm reads the gm unit current
xbias vdd vss en en ibgm ibcp ibhold vmid vlo vhi bias
vam_gm ibgm ibias 0
Nloadcp ibcp ibcp vss vss nmos_lvt nfin=2 l=42n
Nloadhold ibhold ibhold vss vss nmos_lvt nfin=2 l=42n
cvmid vmid vss 2f
cvlo vlo vss 2f
cvhi vhi vss 2f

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
vhold iout 0 pwl({steps_pwl(outputs, starts, OUTPUT_RAMP)})

.tran 1p {t_stop:.6g} 0 {max_step:.3g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(refsrc) v(pulse) v(ringp) v(ringn) i(vhold) i(vam_gm) v(vmid) v(vlo) v(vhi)
.endc
"""


def simulate(corner, settings, edges, t_stop, name, max_step=MAX_STEP):
    spice.run(corner, name, deck(corner, settings, edges, t_stop, name, max_step))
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


def timing(corner, code, max_step=MAX_STEP):
    """Delay from a reference edge to the pulse centre, and the pulse width."""
    edges = 1e-9 + T_REF * np.arange(TIMING_CYCLES)
    wave = simulate(corner, [(0.0, code, V_OUT)], edges, edges[-1] + T_REF / 2, "detector_timing",
                    max_step)
    start, end = pulses(wave["time"], wave["v(pulse)"], edges, corner.vdd)
    return float(np.mean((start + end) / 2 - edges)), float(np.mean(end - start))


def place_edges(centre_delay, wanted):
    """Reference edges that put the ring crossing each wanted lead ahead of the pulse centre.

    Ring crossings fall every reference period from T_FIRST; the last edge closes the last
    cycle and carries no lead of its own.
    """
    wanted = np.asarray(wanted, dtype=float)
    crossings = T_FIRST + T_REF * np.arange(wanted.size + 1)
    return crossings - centre_delay + np.append(wanted, 0.0)


def uniform_leads(step=STEP, span=SPAN):
    return CENTRE + np.arange(span, -span - step / 2, -step)


def charge_sweep(corner, code=4, v_out=V_OUT, leads=None, name="detector_sweep", max_step=MAX_STEP):
    """Charge per reference cycle against the ring's lead on the detector's lock point.

    Returns (offsets_s, charges_c, extra). An offset is the ring crossing's lead, in seconds
    and relative to the lock point (positive: ring early). A charge is sourced into the
    filter (positive: gm sources). extra holds the figures of the sweep.
    """
    centre_delay, _ = timing(corner, code, max_step)
    sweep = uniform_leads() if leads is None else np.asarray(leads, dtype=float)
    wanted = np.concatenate((np.full(SETTLE_CYCLES, sweep[0]), sweep))
    edges = place_edges(centre_delay, wanted)
    wave = simulate(corner, [(0.0, code, v_out)], edges, edges[-1] + 0.2e-9, name, max_step)
    offsets, charges, extra = sweep_figures(wave, corner.vdd, code, edges.size)
    extra["centre_delay_s"] = centre_delay
    return offsets, charges, extra


def cycles(wave, vdd, count):
    """Reference edges, pulse starts and ends, ring leads and charges of every simulated cycle."""
    t = wave["time"]
    ref_edges = measure.crossings(t, wave["v(refsrc)"], vdd / 2, "rise")
    if ref_edges.size != count:
        raise measure.MeasureError("%d reference edges simulated, %d placed"
                                   % (ref_edges.size, count))
    start, end = pulses(t, wave["v(pulse)"], ref_edges[:-1], vdd)
    ring_edges = measure.crossings(t, wave["v(ringp)"] - wave["v(ringn)"], 0.0, "rise")
    return {"edges": ref_edges, "start": start, "end": end,
            "lead": ring_leads((start + end) / 2, ring_edges),
            "charge": measure.charge_per_cycle(t, wave["i(vhold)"], ref_edges)}


def bias_levels(wave, t0, t1):
    """Mean gm unit current and preset levels of the bias cell over [t0, t1]."""
    t = wave["time"]
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("no samples between %.4g and %.4g s" % (t0, t1))
    span = t[inside][-1] - t[inside][0]
    level = {}
    for name, key in (("ibgm_a", "i(vam_gm)"), ("vmid_v", "v(vmid)"), ("vlo_v", "v(vlo)"),
                      ("vhi_v", "v(vhi)")):
        level[name] = float(np.trapezoid(wave[key][inside], t[inside]) / span)
    if level["ibgm_a"] <= 0:
        raise measure.MeasureError("bias sources no current into the gm")
    return level


def sweep_figures(wave, vdd, code, count):
    """Offsets, charges and figures of a simulated sweep with count reference edges."""
    t = wave["time"]
    found = cycles(wave, vdd, count)
    ref_edges, start, end = found["edges"], found["start"], found["end"]
    centres = (start + end) / 2
    tau_p = float(np.mean(end - start))

    keep = slice(SETTLE_CYCLES, None)
    lead, charge = found["lead"][keep], found["charge"][keep]
    fit = analyse(lead, charge, tau_p)
    extra = {
        "kpd_a_per_rad": fit["slope"] / T_REF / W_RING,
        "qsat_c": fit["qsat"],
        "linear_s": fit["linear_half"],
        "linear_rad": fit["linear_half"] * W_RING,
        "tau_p_s": tau_p,
        "offset_s": -fit["lead_lock"],
        "lead_lock_s": fit["lead_lock"],
        "lock_delay_s": float(np.mean(centres - ref_edges[:-1])) - fit["lead_lock"],
        "pulse_rise_s": float(np.mean(start - ref_edges[:-1])),
        "leak_a": leakage(t, wave["i(vhold)"], ref_edges[keep]),
    }
    extra.update(bias_levels(wave, ref_edges[SETTLE_CYCLES], ref_edges[-1]))
    extra["itail_a"] = code * extra["ibgm_a"]
    return fit["relative"], charge, extra


# gain at each code and output voltage

def local_gain(lead, charge, half_span):
    """Lock point, and the slope of the chord through the charge at lock -+ half_span.

    lead is positive for a ring ahead of the pulse centre, so the slope is positive for a
    detector that sources charge when the ring is early. The chord weighs both sides of lock
    alike, because at the fast corner the lock point sits on a knee of the curve, and a line
    fitted to the nearest points then depends on where the points happen to fall.
    """
    lead = measure._vector("lead", lead, 3)
    charge = measure._vector("charge", charge, 3)
    measure._same_length(lead=lead, charge=charge)
    half_span = measure._scalar("half_span", half_span, positive=True)
    order = np.argsort(lead)
    lead, charge = lead[order], charge[order]
    if np.any(np.diff(lead) <= 0):
        raise measure.MeasureError("two points share one lead")
    lead_lock = -zero_crossing(-lead, charge)
    if lead_lock - half_span < lead[0] or lead_lock + half_span > lead[-1]:
        raise measure.MeasureError("the sweep (%.3g to %.3g ps) does not cover %.3g ps either side "
                                   "of the lock point at %.3g ps"
                                   % (lead[0] * 1e12, lead[-1] * 1e12, half_span * 1e12,
                                      lead_lock * 1e12))
    ends = np.interp([lead_lock - half_span, lead_lock + half_span], lead, charge)
    slope = (ends[1] - ends[0]) / (2 * half_span)
    if slope <= 0:
        raise measure.MeasureError("charge does not fall as the ring moves late at the lock point")
    return lead_lock, slope


def block_plan(blocks, settle=1, dwell=1):
    """Leads of every cycle and the cycle at which each block's settings take over.

    blocks: (code, v_out, leads) in run order. Each block opens with settle cycles at its
    first lead, during which the code and output voltage move; the first block also waits
    for the bias to start. Each ring advance is then held for dwell cycles.
    """
    if isinstance(dwell, bool) or not isinstance(dwell, (int, np.integer)) or dwell < 1:
        raise ValueError("dwell %r is not a whole number of cycles" % (dwell,))
    wanted, first = [], []
    for k, (code, v_out, leads) in enumerate(blocks):
        leads = list(np.asarray(leads, dtype=float))
        if not leads:
            raise ValueError("a block of gm code %s has no leads" % code)
        wait = settle + (SETTLE_CYCLES if k == 0 else 0)
        first.append(len(wanted) + wait - settle)
        wanted += [leads[0]] * wait + list(np.repeat(leads, dwell))
    return np.array(wanted), first


def read_cycles(first, count, settle=1, dwell=1):
    """Cycle of each of count ring advances that a block starting at first reads: the last of its dwell."""
    return first + settle + dwell * np.arange(1, count + 1) - 1


def gain_blocks(corner, centre_delay, blocks, half_span, name="detector_gain", settle=1,
                max_step=MAX_STEP, dwell=DWELL):
    """Lock point and gain of every (code, v_out, leads) block, from one transient.

    The settings of a block switch 1 ns after the reference edge of its first settle cycle,
    after that cycle's pulse, so its charge is not counted. Each ring advance is held for dwell
    cycles and only the last is read.
    """
    if settle < 1:
        raise ValueError("each block needs a settle cycle for its switch")
    wanted, first = block_plan(blocks, settle, dwell)
    edges = place_edges(centre_delay, wanted)
    settings = [(0.0 if k == 0 else edges[first[k]] + 1e-9, code, v_out)
                for k, (code, v_out, _) in enumerate(blocks)]
    wave = simulate(corner, settings, edges, edges[-1] + 0.2e-9, name, max_step)
    found = cycles(wave, corner.vdd, edges.size)
    results = []
    for k, (code, v_out, leads) in enumerate(blocks):
        taken = read_cycles(first[k], len(leads), settle, dwell)
        lead, charge = found["lead"][taken], found["charge"][taken]
        result = {"code": code, "v_out": v_out, "lead": lead, "charge": charge}
        # a setting whose lock point lies outside its sweep keeps its reason, not a gain
        try:
            lead_lock, slope = local_gain(lead, charge, half_span)
            result.update({"lead_lock_s": lead_lock, "kpd_a_per_rad": slope / T_REF / W_RING})
        except measure.MeasureError as err:
            result.update({"lead_lock_s": None, "kpd_a_per_rad": None, "error": str(err)})
        results.append(result)
    return results


def recentred_leads(lead, charge, leads):
    """The leads of a block moved onto its own lock point, or None where no move is told.

    A crossing inside the sweep centres the leads on it; charge of one sign everywhere moves
    them a whole span towards the side where the sign must change (sourcing charge means the
    ring is early, so its lock lies at a smaller lead).
    """
    lead = np.asarray(lead, dtype=float)
    charge = np.asarray(charge, dtype=float)
    leads = np.asarray(leads, dtype=float)
    if lead.size < 2 or lead.size != charge.size or not np.all(np.isfinite(charge)):
        return None
    try:
        crossing = -zero_crossing(-lead, charge)
    except measure.MeasureError:
        span = float(leads.max() - leads.min())
        if np.all(charge > 0):
            return leads - span
        if np.all(charge <= 0):
            return leads + span
        return None
    return crossing + (leads - 0.5 * (leads.max() + leads.min()))


def gain_blocks_following(corner, centre_delay, blocks, half_span, name="detector_gain",
                          settle=1, max_step=MAX_STEP, dwell=DWELL):
    """gain_blocks, with every block whose lock point fell outside its leads run once more on
    leads moved onto that lock point. Each code and output voltage locks at a lead of its own,
    so leads placed around another code's lock can miss it. A block that misses again keeps
    its reason."""
    results = gain_blocks(corner, centre_delay, blocks, half_span, name, settle=settle,
                          max_step=max_step, dwell=dwell)
    again, where = [], []
    for k, ((code, v_out, leads), result) in enumerate(zip(blocks, results)):
        if result["kpd_a_per_rad"] is not None:
            continue
        moved = recentred_leads(result.get("lead", []), result.get("charge", []), leads)
        if moved is not None:
            again.append((code, v_out, moved))
            where.append(k)
    if again:
        print("%s: %d block(s) off their lock point, run again on moved leads" % (name, len(again)))
        for k, result in zip(where, gain_blocks(corner, centre_delay, again, half_span,
                                                name + "_again", settle=settle,
                                                max_step=max_step, dwell=dwell)):
            results[k] = result
    return results


def main():
    corner = spice.Corner()
    offsets, charges, extra = charge_sweep(corner)
    spice.emit("kpd_ua_per_rad", extra["kpd_a_per_rad"] * 1e6)
    spice.emit("qsat_fc", extra["qsat_c"] * 1e15)
    spice.emit("linear_ps", extra["linear_s"] * 1e12)
    spice.emit("tau_p_ps", extra["tau_p_s"] * 1e12)
    spice.emit("offset_ps", extra["offset_s"] * 1e12)
    spice.emit("leak_na", extra["leak_a"] * 1e9)
    spice.emit("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, ValueError) as err:
        print("detector bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
