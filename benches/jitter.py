"""Jitter estimate at 4.0 GHz from the ring's ISF and .noise of the ring, detector, filter and bias."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import loop  # noqa: E402

F_REF = fit.F_REF
T_REF = fit.T_REF
F0 = fit.F_4G
N_LOCK = 16
NODES = 8

# charge kicks into ph0: 1 fC moves the ring by 0.02 rad at most, and the half and double
# kicks check that the shift is still linear in the charge
KICKS = 24
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
LINEAR_PHASES = (0.0, 0.25, 0.5, 0.75)
LINEAR_SCALES = (0.5, 2.0)
LINEAR_TOL = 0.10
# At tt, 100 steps a cycle gave the ISF's rms within 0.1 % and its mean within 1.5 % of 200
# steps, for half the CPU of the two ring runs
STEPS_PER_CYCLE = 100
SETTLE = 1.0e-9
# the phase offset after a kick settles within half a cycle, so a kick every 1.5 cycles
# leaves the last full cycle before the next kick for the measurement
SPACING_CYCLES = 1.5
CROSSINGS_PER_CYCLE = 8

# The sweep starts at 100 Hz so that the 1/f^3 corner of the ring's phase noise, which the
# small ISF mean puts some decades under the devices' 1/f corner, lies inside it
NOISE_START = 1e2
NOISE_STOP = 1e10
NOISE_PER_DECADE = 5
# the density at 1 GHz is taken as the white floor of the ring's node noise
F_WHITE = 1e9

DETECTOR_SWING = 0.3
SAMPLER_NOISE_STOP = 1e11
RING_VECTORS = ["v(ph%d)" % k for k in range(8)] + ["v(xring.vring)"]


class JitterBenchError(RuntimeError):
    pass


# kick schedule and phase shifts

def kick_times(phases, period, start, spacing=SPACING_CYCLES):
    """Start times of kicks at the given phases of a ring cycle counted from start.

    Each kick falls at least spacing cycles after the one before it.
    """
    phases = measure._vector("phases", phases, 1)
    period = measure._scalar("period", period, positive=True)
    times = []
    cycle = 0.0
    for phase in phases:
        if not 0 <= phase < 1:
            raise measure.MeasureError("kick phase %g is outside [0, 1)" % phase)
        if times:
            earliest = (times[-1] - start) / period + spacing
            cycle = math.floor(earliest)
            if cycle + phase < earliest:
                cycle += 1
        times.append(start + (cycle + phase) * period)
    return np.array(times)


def crossing_times(wave):
    """Every zero crossing of the four differential pairs (ph_k - ph_k+4), both edges, in order."""
    t = wave["time"]
    found = []
    for k in range(4):
        difference = wave["v(ph%d)" % k] - wave["v(ph%d)" % (k + 4)]
        for edge in ("rise", "fall"):
            found.append(measure.crossings(t, difference, 0.0, edge))
    return np.sort(np.concatenate(found))


def kick_shifts(reference, kicked, kicks, period, count=CROSSINGS_PER_CYCLE):
    """Time shift of the ring that each kick causes (positive: kicked ring late), in seconds.

    reference, kicked: crossing times of the run without and with kicks. The offset between
    the runs is averaged over the last count crossings before each kick and before the end,
    and each kick's shift is the step in that offset across it.
    """
    reference = measure._increasing("reference", measure._vector("reference", reference, 2 * count))
    kicked = measure._increasing("kicked", measure._vector("kicked", kicked, 2 * count))
    kicks = measure._increasing("kicks", measure._vector("kicks", kicks, 1))
    period = measure._scalar("period", period, positive=True)
    if reference.size != kicked.size:
        raise measure.MeasureError("the kicked run has %d crossings, the reference %d"
                                   % (kicked.size, reference.size))
    offset = kicked - reference
    if np.max(np.abs(offset)) > period / (2 * count):
        raise measure.MeasureError("kicked and reference crossings lie %.3g s apart, more than "
                                   "half a crossing spacing" % np.max(np.abs(offset)))

    ends = np.append(kicks, reference[-1] + period / count)
    levels = []
    for k, end in enumerate(ends):
        window = np.flatnonzero(reference < end)[-count:]
        begin = kicks[k - 1] + period / 4 if k else reference[0]
        if window.size < count or reference[window[0]] < begin:
            raise measure.MeasureError("fewer than %d settled crossings before kick %d" % (count, k))
        levels.append(np.mean(offset[window]))
    return np.diff(levels)


def cycle_phases(times, rising, period):
    """Phase in [0, 1) of each time after the latest rising ph0 - ph4 crossing before it."""
    times = measure._vector("times", times, 1)
    rising = measure._increasing("rising", measure._vector("rising", rising, 2))
    period = measure._scalar("period", period, positive=True)
    index = np.searchsorted(rising, times, side="right") - 1
    if np.any(index < 0):
        raise measure.MeasureError("a time lies before the first rising crossing")
    return np.mod((times - rising[index]) / period, 1.0)


# ring transients

def ring_deck(corner, band, vctrl, period, kicks, charges, t_stop, node="ph0"):
    lines = ring.circuit(corner, band, [(0.0, vctrl)])
    pairs = [(0.0, 0.0)]
    for start, charge in zip(kicks, charges):
        pairs += [(start, 0.0), (start + KICK_WIDTH / 2, 2 * charge / KICK_WIDTH),
                  (start + KICK_WIDTH, 0.0)]
    if len(pairs) > 1:
        lines.append("ikick vss %s pwl(%s)" % (node, " ".join("%.9e %.6g" % pair for pair in pairs)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "save %s" % " ".join(RING_VECTORS),
              "tran 1p %.6e 0 %.6e uic" % (t_stop, period / STEPS_PER_CYCLE),
              "wrdata ring.txt %s" % " ".join(RING_VECTORS), ".endc"]
    return "\n".join(lines)


def ring_isf(corner, band, vctrl, node="ph0"):
    """ISF of one ring node at the ring's 4.0 GHz point, with the reference run's waveform.

    The reference runs first, so that the kicks can be placed on the ring's own period: a
    period 0.5 % off the plan would move the last kicks a quarter cycle from their phase.
    """
    phases = [((k * (SPACING_CYCLES + 1.0 / KICKS)) % 1.0) for k in range(KICKS)]
    charges = [KICK_CHARGE] * KICKS
    for scale in LINEAR_SCALES:
        phases += list(LINEAR_PHASES)
        charges += [scale * KICK_CHARGE] * len(LINEAR_PHASES)
    planned = kick_times(phases, 1 / F0, SETTLE)
    t_stop = planned[-1] + (SPACING_CYCLES + 1) / F0

    deck = ring_deck(corner, band, vctrl, 1 / F0, [], [], t_stop)
    spice.run(corner, "isf_reference", deck.replace("ring.txt", "isf_reference.txt"))
    reference = spice.read_wrdata(corner.folder / "isf_reference.txt")
    rising = measure.crossings(reference["time"], reference["v(ph0)"] - reference["v(ph4)"], 0.0, "rise")
    settled = rising[rising > SETTLE / 2]
    f_ring = measure.frequency(settled)
    if abs(f_ring / F0 - 1) > 0.02:
        raise JitterBenchError("ring runs at %.4f GHz, not near 4.0 GHz (band %d, vctrl %.4f V)"
                               % (f_ring * 1e-9, band, vctrl))
    start = settled[np.searchsorted(settled, SETTLE)]
    kicks = kick_times(phases, 1 / f_ring, start) - KICK_WIDTH / 2
    if kicks[-1] + SPACING_CYCLES / f_ring > reference["time"][-1]:
        raise JitterBenchError("the reference run ends before the last kick has settled")

    deck = ring_deck(corner, band, vctrl, 1 / F0, kicks, charges, reference["time"][-1], node)
    spice.run(corner, "isf_kicked", deck.replace("ring.txt", "isf_kicked.txt"))
    kicked = spice.read_wrdata(corner.folder / "isf_kicked.txt")

    shifts = kick_shifts(crossing_times(reference), crossing_times(kicked), kicks, 1 / f_ring)
    phase_shifts = -2 * math.pi * f_ring * shifts
    kick_phases = cycle_phases(kicks + KICK_WIDTH / 2, settled, 1 / f_ring)

    main = slice(0, KICKS)
    isf = budget.isf_from_kicks(phase_shifts[main], charges[:KICKS])
    worst = linearity(kick_phases[main], phase_shifts[main], kick_phases[KICKS:],
                      phase_shifts[KICKS:], np.array(charges[KICKS:]) / KICK_CHARGE)
    return {"phases": kick_phases[main], "isf": isf, "f_ring": f_ring, "linearity": worst,
            "reference": reference, "rising": settled}


def linearity(phases, shifts, check_phases, check_shifts, scales):
    """Worst departure of scaled kicks from the unit kicks' shift at their phase, as a share of
    the largest unit shift.

    The unit shift is interpolated around the cycle between the unit kicks either side, since
    the nearest one lies up to half a kick spacing away, where the ISF has moved by itself.
    """
    phases = measure._vector("phases", phases, 1)
    shifts = measure._vector("shifts", shifts, 1)
    check_phases = measure._vector("check phases", check_phases, 1)
    check_shifts = measure._vector("check shifts", check_shifts, 1)
    scales = measure._vector("scales", scales, 1)
    if phases.size != shifts.size or not check_phases.size == check_shifts.size == scales.size:
        raise measure.MeasureError("phases, shifts and scales differ in length")
    largest = np.max(np.abs(shifts))
    if largest == 0 or np.any(scales == 0):
        raise measure.MeasureError("no shift to compare the scaled kicks with")
    order = np.argsort(np.mod(phases, 1))
    around = np.mod(phases, 1)[order]
    around = np.concatenate((around[-1:] - 1, around, around[:1] + 1))
    unit = np.concatenate((shifts[order][-1:], shifts[order], shifts[order][:1]))
    worst = 0.0
    for phase, shift, scale in zip(check_phases, check_shifts, scales):
        expected = float(np.interp(np.mod(phase, 1), around, unit))
        worst = max(worst, abs(shift / scale - expected) / largest)
    return float(worst)


# noise at the ring's cycle points

def noise_spectrum(path, vector="onoise_spectrum"):
    wave = spice.read_wrdata(path)
    if vector not in wave:
        raise JitterBenchError("%s holds no %s" % (path, vector))
    return wave["frequency"], wave[vector] ** 2


def device_spectra(path):
    """Output noise density (squared) of every device in a noise1 plot written with 'all'."""
    wave = spice.read_wrdata(path)
    names = [name for name in wave if name.startswith("onoise_") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(other != name and name.startswith(other + "_") for other in names)]
    if not totals:
        raise JitterBenchError("%s holds no noise of single devices" % path)
    return wave["frequency"], {name[len("onoise_"):]: wave[name] ** 2 for name in totals}, \
        wave["onoise_spectrum"] ** 2


def ring_noise(corner, band, vctrl, reference, rising, phases, f_ring, node=0):
    """Short-circuit noise current into ring node ph<node> and into the ring supply, at each
    cycle point.

    Every ring node and the ring supply are held at the reference run's voltages at that
    point of the cycle. The supply's noise is also referred to vctrl through the header.
    """
    vdd = corner.vdd
    period = 1 / f_ring
    origin = rising[-3]
    times = origin + np.asarray(phases) * period
    t = reference["time"]
    # The nodes overshoot the rails by a millivolt or so in the transient. Held 1.4 mV below
    # ground, the kit's devices gave no operating point (node voltages of 1e22 V at ss), so
    # the held levels stay within the rails.
    levels = {name: np.clip(np.interp(times, t, reference[name]), 0.0, vdd) for name in RING_VECTORS}

    lines = [".options sparse",
             "vsupply vdd 0 %.6g" % vdd,
             "vground vss 0 0",
             "vrun run 0 %.6g" % vdd,
             "vvctrl vctrl 0 dc %.6g ac 1" % vctrl]
    lines += ["vband%d band%d 0 %.6g" % (bit, bit, vdd * ((band >> bit) & 1)) for bit in range(5)]
    lines += ["xring vdd vss vctrl band0 band1 band2 band3 band4 run "
              "ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring"]
    lines += ["vf%d ph%d 0 dc %.6g" % (k, k, levels["v(ph%d)" % k][0]) for k in range(8)]
    lines += ["vfring xring.vring 0 dc %.6g" % levels["v(xring.vring)"][0],
              "hnode snode 0 vf%d 1" % node,
              "hsupply ssupply 0 vfring 1",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    sweep = "dec %d %g %g" % (NOISE_PER_DECADE, NOISE_START, NOISE_STOP)
    plot = 0
    for point in range(len(times)):
        lines += ["alter vf%d dc = %.6g" % (k, levels["v(ph%d)" % k][point]) for k in range(8)]
        lines.append("alter vfring dc = %.6g" % levels["v(xring.vring)"][point])
        lines += ["op", "print vsupply#branch"]
        for output in ("node", "supply"):
            plot += 1
            lines += ["noise v(s%s) vvctrl %s" % (output, sweep),
                      "setplot noise%d" % (2 * plot - 1),
                      "wrdata ring_noise_%s_%d.txt onoise_spectrum inoise_spectrum" % (output, point)]
    lines.append(".endc")
    log = spice.run(corner, "ring_noise", "\n".join(lines))
    frozen_supply_currents(log, len(times))

    node_noise, supply = [], []
    for point in range(len(times)):
        f, s_node = noise_spectrum(corner.folder / ("ring_noise_node_%d.txt" % point))
        _, s_vctrl = noise_spectrum(corner.folder / ("ring_noise_supply_%d.txt" % point),
                                    "inoise_spectrum")
        node_noise.append(s_node)
        supply.append(s_vctrl)
    return f, np.array(node_noise), np.array(supply)


# a frozen point draws at most the ring's crowbar current; far beyond it the operating point
# has not converged, though ngspice goes on to the noise analysis
FROZEN_SUPPLY_LIMIT = 0.1


def frozen_supply_currents(log, count):
    """Supply current at each frozen cycle point, from the op printed before its noise runs."""
    found = re.findall(r"^vsupply#branch\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != count:
        raise JitterBenchError("ngspice printed %d supply currents for %d frozen points"
                               % (len(found), count))
    try:
        currents = np.array([float(value) for value in found])
    except ValueError:
        raise JitterBenchError("unreadable supply current among %s" % found) from None
    bad = np.flatnonzero(~np.isfinite(currents) | (np.abs(currents) > FROZEN_SUPPLY_LIMIT))
    if bad.size:
        raise JitterBenchError("no operating point at frozen point %d: supply current %.3g A"
                               % (bad[0], currents[bad[0]]))
    return currents


# detector, filter and bias at their operating points in lock

def bias_lines():
    # preset string off as in lock (pre_en follows preset), charge-pump mirror loaded as in
    # the loop
    return ["xbias vdd vss en vss ibgm ibcp ibhold vmid vlo vhi bias",
            "Nloadcp ibcp ibcp vss vss nmos_lvt nfin=2 l=42n",
            "cvmid vmid vss 2f", "cvlo vlo vss 2f", "cvhi vhi vss 2f"]


def code_lines(code, vdd):
    return ["vgm%d gm%d 0 %.6g" % (k, k, vdd * ((code >> k) & 1)) for k in range(3)]


def detector_noise(corner, code, vctrl, vcm):
    """Sampled noise of the tracking sampler, and the gm output current noise while on.

    The sampler's differential output noise is integrated over its whole band and referred
    to its input by the gain at the ring frequency. The gm runs from the bias cell with its
    output held at vctrl, balanced and switched to either side, and its noise is split into
    the bias cell's devices and the rest.
    """
    vdd = corner.vdd
    common = [".options sparse",
              "vsupply vdd 0 %.6g" % vdd, "vground vss 0 0", "ven en 0 %.6g" % vdd,
              "vpulse pulse 0 %.6g" % vdd, "vpulseb pulseb 0 0"]
    common += bias_lines() + code_lines(code, vdd)
    common += ["Nloadhold ibhold ibhold vss vss nmos_lvt nfin=2 l=42n",
               "vam_gm ibgm ibias 0",
               "vout iout 0 dc %.6g" % vctrl, "hout sout 0 vout 1"]

    tracking = common + [
        "vinp inp 0 dc %.6g ac 1" % vcm, "vinn inn 0 dc %.6g" % vcm,
        "xsampler vdd vss inp inn pulse pulseb en vsp vsn sampler",
        "xgm vdd vss vsp vsn pulse gm0 gm1 gm2 ibias en iout gm",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        "op", "print v(vsp) v(vsn)",
        "ac lin 1 %.6g %.6g" % (F0, F0),
        "print mag(v(vsp)-v(vsn))",
        "noise v(vsp,vsn) vinp dec 5 %g %g" % (budget.F_LOW, SAMPLER_NOISE_STOP),
        "setplot noise1",
        "wrdata sampler_noise.txt onoise_spectrum",
        ".endc"]
    log = spice.run(corner, "sampler_noise", "\n".join(tracking))
    values = printed(log, ("v(vsp)", "v(vsn)", "mag(v(vsp)-v(vsn))"))
    f, s_out = noise_spectrum(corner.folder / "sampler_noise.txt")
    variance = budget.integrate(f, s_out, f[0], f[-1])
    gain = values["mag(v(vsp)-v(vsn))"]
    if not gain > 0:
        raise JitterBenchError("sampler has no gain at %.1f GHz" % (F0 * 1e-9))

    centre = (values["v(vsp)"] + values["v(vsn)"]) / 2
    gm_deck = common + [
        "vdrivep vsp 0 dc %.6g ac 1" % centre, "vdriven vsn 0 dc %.6g" % centre,
        "xgm vdd vss vsp vsn pulse gm0 gm1 gm2 ibias en iout gm",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    states = (("balanced", 0.0), ("high", DETECTOR_SWING), ("low", -DETECTOR_SWING))
    for number, (state, swing) in enumerate(states):
        gm_deck += ["alter vdrivep dc = %.6g" % (centre + swing / 2),
                    "alter vdriven dc = %.6g" % (centre - swing / 2),
                    "noise v(sout) vdrivep dec 1 %g %g 1" % (budget.F_LOW, budget.F_HIGH),
                    "setplot noise%d" % (2 * number + 1),
                    "wrdata gm_noise_%s.txt all" % state]
    gm_deck.append(".endc")
    spice.run(corner, "gm_noise", "\n".join(gm_deck))
    shares = [device_spectra(corner.folder / ("gm_noise_%s.txt" % state))[1] for state, _ in states]
    return {"sampler_variance": variance, "sampler_gain": gain, "gm": gm_shares(shares)}


def gm_shares(states):
    """Output noise density of the gm's own devices and of the bias cell at its highest in the
    band, from the balanced state first and the switched states after it.

    The highest point is the 1 MHz end, so the devices' 1/f noise is taken at its 1 MHz level
    and held flat across the band.
    """
    if not states:
        raise JitterBenchError("no gm noise states")
    own, bias = [], []
    for devices in states:
        own_part = [s for name, s in devices.items() if ".xgm." in name]
        bias_part = [s for name, s in devices.items() if ".xbias." in name]
        if not own_part or not bias_part:
            raise JitterBenchError("gm noise lacks the gm's or the bias cell's devices")
        own.append(float(np.max(sum(own_part))))
        bias.append(float(np.max(sum(bias_part))))

    # Within a 40 ps pulse the bias noise hardly moves, and in lock the pair spends as long
    # switched to either side, so its charge cancels as it does in the balanced state. The
    # gm's own devices take the worst state.
    return {"gm": max(own), "bias": bias[0]}


def filter_noise(corner, vctrl):
    """Noise voltage on the ring's header gate (vtune) from the filter and bias in lock.

    iin is held at vctrl through 1 Tohm without noise, which the gm's output, off for all
    but the pulse, resembles.
    """
    vdd = corner.vdd
    lines = [".options sparse",
             "vsupply vdd 0 %.6g" % vdd, "vground vss 0 0", "ven en 0 %.6g" % vdd,
             "vhold hold 0 0", "vpreset preset 0 0", "vsel0 vsel0 0 0", "vsel1 vsel1 0 0"]
    lines += bias_lines()
    lines += ["vlock lock 0 dc %.6g ac 1" % vctrl,
              "rlock lock iin 1e12 noisy=0",
              "xfilter vdd vss iin vctrl vtune hold preset vsel0 vsel1 vmid vlo vhi ibhold filter",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              "noise v(vtune) vlock dec 5 %g %g 1" % (budget.F_LOW, budget.F_HIGH),
              "setplot noise1",
              "wrdata filter_noise.txt all",
              ".endc"]
    spice.run(corner, "filter_noise", "\n".join(lines))
    f, devices, total = device_spectra(corner.folder / "filter_noise.txt")
    bias = sum(s for name, s in devices.items() if ".xbias." in name)
    own = sum(s for name, s in devices.items() if ".xfilter." in name)
    if np.any(own + bias > 1.01 * total) or np.any(own + bias < 0.99 * total):
        raise JitterBenchError("filter noise of the devices does not add up to the total")
    return {"f": f, "filter": own, "bias": bias}


def printed(log, names):
    values = {}
    for line in log.splitlines():
        words = line.split("=")
        if len(words) == 2 and words[0].strip() in names:
            try:
                values[words[0].strip()] = float(words[1].split()[0])
            except (ValueError, IndexError):
                raise JitterBenchError("unreadable value in %r" % line) from None
    missing = [name for name in names if name not in values]
    if missing:
        raise JitterBenchError("ngspice printed no %s" % ", ".join(missing))
    return values


# the loop at 4.0 GHz

def lock_point(data):
    """Band, vctrl, Kvco, gm code and Kpd at N = 16, the code as the logic sets it."""
    window, gm_target = fit.rtl_constants()
    try:
        tuning = data["tuning"]
        vmid, vlo, vhi = (float(v) for v in data["preset_v"])
        band, vctrl, kvco = int(data["band_4g"]), float(data["vctrl_4g"]), float(data["kvco_4g"])
        filt = loop.Filter(**{name: float(data["filter"][name]) for name in fit.FILTER_PARTS})
        tau_p = float(data["detector"]["tau_p_s"])
    except (KeyError, TypeError, ValueError) as err:
        raise JitterBenchError("fit lacks what the budget needs (%s)" % err) from None
    if not 0 < tau_p < T_REF:
        raise JitterBenchError("pulse width %g s is not inside a reference period" % tau_p)
    try:
        search_window = fit.rtl_parameters(("SEARCH_WINDOW",))["SEARCH_WINDOW"]
        count = fit.rule_counts(tuning, band, N_LOCK, {"vmid": vmid, "vlo": vlo, "vhi": vhi},
                                window, search_window, fit.rtl_bend())[0]
        code = fit.gm_code(count, gm_target)
    except fit.FitError as err:
        raise JitterBenchError("no gm code at N = %d: %s" % (N_LOCK, err)) from None
    kpd = fit.kpd_at(data, code, vctrl, N_LOCK)
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "code": code, "kpd": kpd,
            "filter": filt, "tau_p": tau_p, "vmid": vmid}


def estimate(corner, data):
    """The jitter estimate and its parts; figures in ps and the spectra for the plot."""
    point = lock_point(data)
    isf = ring_isf(corner, point["band"], point["vctrl"])
    if isf["linearity"] > LINEAR_TOL:
        raise JitterBenchError("half and double kicks depart %.1f %% of the largest shift from "
                               "linear, so the kick is too large" % (100 * isf["linearity"]))
    phases = isf["phases"]
    f_noise, node, supply = ring_noise(corner, point["band"], point["vctrl"], isf["reference"],
                                       isf["rising"], phases, isf["f_ring"])

    f = budget.offset_grid()
    white_index = int(np.argmin(np.abs(np.log(f_noise / F_WHITE))))
    white = node[:, white_index]
    slow = np.array([np.interp(np.log(f), np.log(f_noise), np.maximum(row - row[white_index], 0))
                     for row in node])
    ring_core = budget.ring_phase_noise(f, phases, isf["isf"], white, slow, nodes=NODES)
    supply_v = np.array([np.interp(np.log(f), np.log(f_noise), row) for row in supply])
    weights = budget.cycle_weights(phases)
    header = budget.vctrl_phase_noise(f, point["kvco"], weights @ supply_v)

    vcm = float(np.mean(isf["reference"]["v(ph0)"][isf["reference"]["time"] > SETTLE]))
    detector = detector_noise(corner, point["code"], point["vctrl"], vcm)
    slope = differential_slope(isf["reference"], isf["rising"])
    sigma_phi = 2 * math.pi * isf["f_ring"] * math.sqrt(detector["sampler_variance"]) \
        / detector["sampler_gain"] / slope
    duty = point["tau_p"] / T_REF
    gm = detector["gm"]
    detector_in = budget.sampled_phase_noise(sigma_phi, F_REF) \
        + budget.current_phase_noise(duty * gm["gm"], point["kpd"])
    bias_in = budget.current_phase_noise(duty * gm["bias"], point["kpd"])

    held = filter_noise(corner, point["vctrl"])
    filter_v = np.interp(np.log(f), np.log(held["f"]), held["filter"])
    bias_v = np.interp(np.log(f), np.log(held["f"]), held["bias"])

    args = (point["kpd"], point["kvco"], point["filter"], T_REF)
    out = {"ring": budget.shaped(f, *args, ring=ring_core + header),
           "detector": budget.shaped(f, *args, detector=detector_in),
           "filter": budget.shaped(f, *args, ring=budget.vctrl_phase_noise(f, point["kvco"], filter_v)),
           "bias": budget.shaped(f, *args, detector=bias_in,
                                 ring=budget.vctrl_phase_noise(f, point["kvco"], bias_v))}
    jitter = budget.jitter_by_source(f, out, F0)

    # ring and phase-noise 1/f corners
    ring_corner = budget.flicker_corner(f_noise, weights @ node, F_WHITE)
    header_corner = budget.flicker_corner(f_noise, weights @ supply, F_WHITE)
    sweep_slow = np.maximum(node - white[:, None], 0)
    free_sweep = budget.ring_phase_noise(f_noise, phases, isf["isf"], white, sweep_slow, nodes=NODES) \
        + budget.vctrl_phase_noise(f_noise, point["kvco"], weights @ supply)
    flicker3_corner = budget.phase_noise_flicker3_corner(f_noise, free_sweep, F_WHITE)

    # jitter that a further 1 MHz 1/f corner in every ring device would add, all of it slow
    per_megahertz = 1e6 / f
    corner_ring = budget.ring_phase_noise(f, phases, isf["isf"], np.zeros(len(phases)),
                                          white[:, None] * per_megahertz[None, :], nodes=NODES)
    corner_header = budget.vctrl_phase_noise(f, point["kvco"], (weights @ supply[:, white_index]) * per_megahertz)
    flicker = budget.rms_jitter(f, budget.shaped(f, *args, ring=corner_ring + corner_header) / 2, F0)

    figures = {"rj_ps": jitter["total"] * 1e12,
               "rj_ring_ps": jitter["ring"] * 1e12,
               "rj_detector_ps": jitter["detector"] * 1e12,
               "rj_filter_ps": jitter["filter"] * 1e12,
               "rj_bias_ps": jitter["bias"] * 1e12,
               "rj_gm_code": point["code"],
               "isf_rms_per_fc": budget.isf_rms(phases, isf["isf"]) * 1e-15,
               "isf_mean_per_fc": budget.isf_mean(phases, isf["isf"]) * 1e-15,
               "isf_linearity_pct": 100 * isf["linearity"],
               "ring_header_share_pct": 100 * budget.rms_jitter(
                   f, budget.shaped(f, *args, ring=header) / 2, F0) ** 2 / jitter["ring"] ** 2,
               "rj_flicker_ps2_per_mhz": (flicker * 1e12) ** 2,
               "ring_flicker_corner_mhz": ring_corner * 1e-6,
               "header_flicker_corner_mhz": header_corner * 1e-6,
               "ring_pn_flicker3_corner_khz": flicker3_corner * 1e-3,
               "sampler_noise_uv": math.sqrt(detector["sampler_variance"]) * 1e6,
               "l_1mhz_dbc": float(budget.dbc_per_hz(sum(out.values())[0] / 2)),
               "l_10mhz_dbc": float(budget.dbc_per_hz(np.interp(10e6, f, sum(out.values())) / 2))}
    spectra = {"f": f.tolist(), "sources": {name: (s / 2).tolist() for name, s in out.items()},
               "free_ring": ((ring_core + header) / 2).tolist()}
    return figures, spectra


# two time steps either side, so that the fit keeps three samples or more
SLOPE_HALF_WIDTH = 2 / (F0 * STEPS_PER_CYCLE)


def differential_slope(wave, rising, half_width=SLOPE_HALF_WIDTH):
    """Slope of ph0 - ph4 at its rising crossings, in V/s, averaged over the settled cycles."""
    t = wave["time"]
    difference = wave["v(ph0)"] - wave["v(ph4)"]
    slopes = []
    for edge in rising[-6:-1]:
        window = (t > edge - half_width) & (t < edge + half_width)
        if np.count_nonzero(window) < 3:
            raise JitterBenchError("too few samples around a ring crossing for its slope")
        slopes.append(np.polyfit(t[window], difference[window], 1)[0])
    slope = float(np.mean(slopes))
    if not slope > 0:
        raise JitterBenchError("ph0 - ph4 does not rise at its rising crossing")
    return slope


def report(figures, corner_name):
    """Print the figures; the rj figures are labelled as the estimate they are."""
    print("jitter at 4.0 GHz, 1 to 100 MHz, %s: an estimate from the ring's ISF and device noise, "
          "not a measured or simulated random jitter" % corner_name, file=sys.stderr)
    for name, value in figures.items():
        spice.emit(name, value)


def case_from_fit(data, source):
    """The part of a fit that the budget reads, for a stored case in tests/cases/."""
    keys = ("corner", "band_4g", "vctrl_4g", "kvco_4g", "tuning", "preset_v", "kpd_vout",
            "kpd_unmeasured", "kpd_n", "filter")
    missing = [key for key in keys if key not in data]
    if missing:
        raise JitterBenchError("fit lacks %s" % ", ".join(missing))
    case = {key: data[key] for key in keys}
    case["detector"] = {"tau_p_s": data["detector"]["tau_p_s"]}
    case["source"] = source
    return case


def main(argv=None):
    parser = argparse.ArgumentParser(description="Jitter estimate on a stored fit.")
    parser.add_argument("--fit", help="stored fit (default tests/cases/budget_CORNER.json)")
    parser.add_argument("--case", nargs=2, metavar=("FIT", "SOURCE"),
                        help="print the stored case of a model bench's fit.json, with its source")
    args = parser.parse_args(argv)
    if args.case:
        data = read_json(Path(args.case[0]))
        print(json.dumps(case_from_fit(data, args.case[1]), indent=1, sort_keys=True))
        return

    corner = spice.Corner()
    path = Path(args.fit) if args.fit else ROOT / "tests/cases" / ("budget_%s.json" % corner.name)
    data = read_json(path)
    if data.get("corner") != corner.name:
        raise JitterBenchError("%s is a fit of corner %r, not %r" % (path, data.get("corner"), corner.name))
    figures, spectra = estimate(corner, data)
    (corner.folder / "budget_spectra.json").write_text(json.dumps(spectra))
    report(figures, corner.name)
    spice.emit("cpu_s", spice.cpu_seconds())


def read_json(path):
    if not path.is_file():
        raise JitterBenchError("no stored fit %s" % path)
    try:
        data = json.loads(path.read_text())
    except ValueError as err:
        raise JitterBenchError("%s is not JSON (%s)" % (path, err)) from None
    if not isinstance(data, dict):
        raise JitterBenchError("%s holds no fit" % path)
    return data


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, fit.FitError, budget.BudgetError,
            JitterBenchError, loop.LoopError) as err:
        print("budget failed: %s" % err, file=sys.stderr)
        sys.exit(1)
