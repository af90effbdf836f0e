#!/usr/bin/env python3
"""Behavioural tether-clock loop in ngspice and its runs: ring check, phase step, cold start, relock."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(MODEL))
import measure  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
N_LOCK = 16
GM_CODES = range(1, 8)
STEPS_PER_CYCLE = 100
REF_EDGE = 20e-12
WINDOW_EDGE = 2e-12
SAMPLES_PER_REF = 16
SETTLE_TOL = 2e-12
SETTLE_RUN = 200e-9
LOCK_WINDOW = 20
LOCK_SPREAD = 2e-12
LOCK_DRIFT = 1e-12
PRE_STEP_CYCLES = 4

# Figures that the fit may leave out, with the plan's numbers in their place: the detector's
# linear half-range (tau_p / 2), the helper's pump current and dead zone, and the preset levels.
DEFAULTS = {"linear_s": 20e-12, "icp_a": 5e-6, "preset_v": (0.30, 0.25, 0.35)}
DEAD_ZONE = {"ss": 330e-12, "tt": 275e-12, "ff": 220e-12}
VDD = {"ss": 0.665, "tt": 0.70, "ff": 0.735}
PRESET_OHMS = 500
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")

# ngspice can stop early and exit 0, and a cosim library that fails to load still runs
FATAL = re.compile(spice.FATAL.pattern + r"|d_cosim failed|cannot open", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


# fit

def _real(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError("fit %s must be a finite number, got %r" % (name, value))
    if positive and value <= 0:
        raise ModelError("fit %s must be positive, got %g" % (name, value))
    return float(value)


def check_fit(fit):
    """The parts of the fit dict that the model reads, checked and in the model's units."""
    if not isinstance(fit, dict):
        raise ModelError("fit must be a dict")
    missing = [key for key in ("corner", "tuning", "kpd", "band_4g", "lock_delay_s",
                               "droop_v_per_s", "wake_error_s", "filter") if key not in fit]
    if missing:
        raise ModelError("fit lacks %s" % ", ".join(missing))
    corner = str(fit["corner"])
    model = {"corner": corner}
    try:
        model["tuning"] = fit["tuning"]
        tuning.period_s(model["tuning"], 0, 0.3)
    except tuning.TuningError as err:
        raise ModelError("fit tuning: %s" % err) from None

    band = fit["band_4g"]
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < tuning.BANDS:
        raise ModelError("fit band_4g must be a band code from 0 to 31, got %r" % (band,))
    model["band_4g"] = band

    # Kpd per code; the tail is a binary array of equal units, so an unmeasured code
    # takes the measured Kpd per unit of the nearest measured code
    kpd = fit["kpd"]
    if not isinstance(kpd, dict) or not kpd:
        raise ModelError("fit kpd must map gm codes to A/rad")
    measured = {}
    for key, value in kpd.items():
        try:
            code = int(key)
        except (TypeError, ValueError):
            raise ModelError("fit kpd key %r is not a gm code" % (key,)) from None
        if code not in GM_CODES:
            raise ModelError("fit kpd code %d is outside 1 to 7" % code)
        measured[code] = _real("kpd[%d]" % code, value, positive=True)
    model["kpd"] = {}
    for code in GM_CODES:
        nearest = min(measured, key=lambda known: (abs(known - code), known))
        model["kpd"][code] = measured[nearest] * code / nearest
    model["kpd_scaled_codes"] = sorted(set(GM_CODES) - set(measured))

    model["lock_delay_s"] = _real("lock_delay_s", fit["lock_delay_s"], positive=True)
    if model["lock_delay_s"] >= T_REF / 2:
        raise ModelError("fit lock_delay_s %.3g s is over half a reference period" % model["lock_delay_s"])
    model["droop_v_per_s"] = _real("droop_v_per_s", fit["droop_v_per_s"])
    model["wake_error_s"] = _real("wake_error_s", fit["wake_error_s"])

    filt = fit["filter"]
    if not isinstance(filt, dict):
        raise ModelError("fit filter must be a dict of r1, c1, c2, r3, c3")
    model["filter"] = {key: _real("filter %s" % key, filt.get(key), positive=True)
                       for key in FILTER_KEYS}

    detector = fit.get("detector", {})
    model["linear_s"] = _real("detector linear_s", detector.get("linear_s", DEFAULTS["linear_s"]),
                              positive=True)
    helper = fit.get("helper", {})
    model["icp_a"] = _real("helper icp_a", helper.get("icp_a", DEFAULTS["icp_a"]), positive=True)
    dead = helper.get("dead_zone_s", DEAD_ZONE.get(corner, DEAD_ZONE["tt"]))
    model["dead_zone_s"] = _real("helper dead_zone_s", dead, positive=True)
    preset = fit.get("preset_v", DEFAULTS["preset_v"])
    if not isinstance(preset, (list, tuple)) or len(preset) != 3:
        raise ModelError("fit preset_v must be [vmid, vlo, vhi]")
    model["preset_v"] = [_real("preset_v", v, positive=True) for v in preset]
    model["vdd"] = _real("vdd", fit.get("vdd", VDD.get(corner, VDD["tt"])), positive=True)
    model["defaulted"] = sorted(
        [name for name, present in (("detector linear_s", "linear_s" in detector),
                                    ("helper icp_a", "icp_a" in helper),
                                    ("helper dead_zone_s", "dead_zone_s" in helper),
                                    ("preset_v", "preset_v" in fit)) if not present])
    return model


def tail_currents(model, n_measured=N_LOCK):
    """Tail per gm code that gives the measured Kpd: Kpd = 2 itail / (w_ring Tref)."""
    w_ring = 2 * math.pi * n_measured * F_REF
    return {code: kpd * w_ring * T_REF / 2 for code, kpd in model["kpd"].items()}


# phase error

def wrap(values, period):
    """Shift values by whole periods into [-period/2, period/2)."""
    values = np.asarray(values, dtype=float)
    return values - period * np.floor(values / period + 0.5)


def ring_errors(t, x, y, ref_edges, lock_delay, f_ring):
    """Ring crossing minus its lock time after each reference edge (positive: ring late).

    x and y are the ring's states (cos and sin of its phase); the ph0 - ph4 crossing lies
    where the phase passes -pi/2. The phase is read at the nearest sample to the lock time
    and carried to the crossing at f_ring, which errs only by the frequency error times the
    distance, so the samples should lie close to the lock times.
    """
    t, x = measure._waveform(t, x, "x")
    y = measure._vector("y", y, 2)
    measure._same_length(t=t, y=y)
    ref_edges = measure._increasing("ref_edges", measure._vector("ref_edges", ref_edges, 1))
    lock_delay = measure._scalar("lock_delay", lock_delay)
    f_ring = measure._scalar("f_ring", f_ring, positive=True)
    lock = ref_edges + lock_delay
    if lock[0] < t[0] or lock[-1] > t[-1]:
        raise measure.MeasureError("lock times run outside the waveform")
    radius = np.hypot(x, y)
    index = np.clip(np.searchsorted(t, lock), 1, t.size - 1)
    index = np.where(np.abs(t[index - 1] - lock) < np.abs(t[index] - lock), index - 1, index)
    if np.any(radius[index] < 0.5 * np.median(radius)):
        raise measure.MeasureError("ring amplitude collapsed at a sampled lock time")
    period = 1 / f_ring
    phase = np.arctan2(y[index], x[index]) + np.pi / 2
    crossing = t[index] - wrap(phase / (2 * np.pi) * period, period)
    return wrap(crossing - lock, period)


def settle_after(times, errors, t_step, tol=SETTLE_TOL, window=LOCK_WINDOW):
    """Time from t_step until the error stays within tol of the mean of the last window."""
    times = measure._vector("times", times, window)
    errors = measure._vector("errors", errors, window)
    measure._same_length(times=times, errors=errors)
    after = times >= t_step
    if np.count_nonzero(after) < window:
        raise measure.MeasureError("fewer than %d errors after the step" % window)
    final = float(np.mean(errors[after][-window:]))
    return measure.settle_time(times[after] - t_step, errors[after], final, tol), final


def lock_test(errors, window=LOCK_WINDOW, spread=LOCK_SPREAD, drift=LOCK_DRIFT):
    """Locked: the last window of errors within spread of its mean, and a fitted line
    moving less than drift over the window."""
    errors = measure._vector("errors", errors, window)
    last = errors[-window:]
    held = float(np.max(np.abs(last - last.mean())))
    slope = np.polyfit(np.arange(window), last, 1)[0]
    moved = float(abs(slope) * (window - 1))
    return {"locked": held <= spread and moved < drift, "held": held, "moved": moved}


# ngspice

def run_folder(model, folder=None):
    if folder is None:
        base = os.environ.get("SIGNOFF_DIR")
        folder = Path(base) / "model" if base else ROOT / "build" / "model" / model["corner"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build_ring(folder):
    """Compile ring.va into the run folder; returns the OSDI library's path."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on the PATH")
    target = folder / "ring.osdi"
    result = subprocess.run(["openvaf", str(MODEL / "ring.va"), "-o", str(target)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError("openvaf failed on ring.va: %s" % result.stdout.strip()[-400:])
    return target


def build_cosim(folder, source, module):
    """Verilate a cosim wrapper into folder/module.so with ngspice's vlnggen."""
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    work = folder / ("vl_" + module)
    work.mkdir(exist_ok=True)
    # vlnggen names the library after an argument ending in .v
    link = work / (module + ".v")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(Path(source).resolve())
    result = subprocess.run(["ngspice", "vlnggen", link.name], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    library = work / (module + ".so")
    if result.returncode != 0 or not library.is_file():
        raise ModelError("vlnggen failed on %s: %s" % (source, result.stdout.strip()[-600:]))
    target = folder / (module + ".so")
    shutil.copyfile(library, target)
    return target


def ngspice(folder, name, text):
    """Run one deck in folder; fail on any error line, as the benches do."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / (name + ".sp")
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / (name + ".log")).write_text(result.stdout)
    bad = [line.strip() for line in result.stdout.splitlines() if FATAL.search(line)]
    if result.returncode != 0:
        bad.insert(0, "ngspice exit %d" % result.returncode)
    if bad:
        raise ModelError("%s: %s (see %s)" % (name, "; ".join(bad[:3]), folder / (name + ".log")))
    return result.stdout


# deck parts

def pwl(points):
    return " ".join("%.6e %.6g" % point for point in points)


def pulse_train(starts, width, edge, high):
    """PWL points of pulses of the given width from each start time."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + edge, high), (start + width, high),
                   (start + width + edge, 0.0)]
    return points


def ring_state(theta):
    return math.cos(theta), math.sin(theta)


def common_lines(model, osdi, vdd):
    filt = model["filter"]
    vmid, vlo, vhi = model["preset_v"]
    currents = tail_currents(model)
    tails = " ".join("i%d=%.6g" % (code, currents[code]) for code in GM_CODES)
    return [
        ".param vdd=%.6g preset_ohms=%g" % (vdd, PRESET_OHMS),
        tuning.spice_params(model["tuning"]).strip(),
        ".include %s" % (MODEL / "ring_b.sp"),
        ".include %s" % (MODEL / "tether_b.sp"),
        "vsupply vdd 0 {vdd}",
        "xring vdd 0 vctrl band0 band1 band2 band3 band4 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_b",
        "xdet vdd 0 ph0 ph4 win gm0 gm1 gm2 gm_en iin detector_m %s" % tails,
        "xfilter vdd 0 iin vctrl hold preset vsel0 vsel1 c1 c2 filter_m "
        "r1v=%.6g c1v=%.6g c2v=%.6g r3v=%.6g c3v=%.6g vmid=%.6g vlo=%.6g vhi=%.6g"
        % (filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"], vmid, vlo, vhi),
        "xhelper vdd 0 ref div rstb cp_en iin helper_m icp=%.6g tdead=%.6g"
        % (model["icp_a"], model["dead_zone_s"]),
        "xslip vdd 0 slipck ph0 ph2 lead quad slipdet_m",
        "cload0 ph0 0 1.5f",
        "cload4 ph4 0 1.5f",
        "cload2 ph2 0 1f",
    ]


def timing_sources(model, ref_edges, vdd):
    """Reference, detector window and slip clock, all from one list of reference edges."""
    width = 2 * model["linear_s"]
    centre = np.asarray(ref_edges) + model["lock_delay_s"]
    ref = pulse_train(np.asarray(ref_edges) - REF_EDGE / 2, T_REF / 2, REF_EDGE, vdd)
    win = pulse_train(centre - width / 2 - WINDOW_EDGE / 2, width, WINDOW_EDGE, vdd)
    slip = pulse_train(centre - WINDOW_EDGE / 2, T_REF / 4, WINDOW_EDGE, vdd)
    return ["vref ref 0 pwl(%s)" % pwl(ref),
            "vwin win 0 pwl(%s)" % pwl(win),
            "vslipck slipck 0 pwl(%s)" % pwl(slip)]


def fixed_controls(levels, vdd):
    return ["v%s %s 0 %.6g" % (pin, pin, vdd if level else 0.0) for pin, level in levels.items()]


def code_levels(band, gm, n, **pins):
    levels = {"en": 1, "run": 1, "gm_en": 1, "cp_en": 0, "rstb": 1, "hold": 0, "preset": 0,
              "vsel0": 0, "vsel1": 0}
    levels.update({"band%d" % k: (band >> k) & 1 for k in range(5)})
    levels.update({"gm%d" % k: (gm >> k) & 1 for k in range(3)})
    levels.update({"n%d" % k: (n >> k) & 1 for k in range(5)})
    levels.update(pins)
    return levels


def trap_factor(f_ring):
    """Trap at h = T / STEPS_PER_CYCLE runs an oscillator low by (w h)^2 / 12."""
    return 1 - (2 * math.pi / STEPS_PER_CYCLE) ** 2 / 12


def read_samples(path, names):
    data = spice.read_wrdata(path)
    missing = [name for name in names if name not in data]
    if missing:
        raise ModelError("%s lacks %s" % (path, ", ".join(missing)))
    return data


# ring check

def check_ring(fit, folder=None, points=None):
    """Simulated frequency of ring_b against the period model and the measured table.

    Each point runs as its own ring in one transient at STEPS_PER_CYCLE steps of the
    fastest point and reltol 1e-5. Returns the worst errors in percent and the rows.
    """
    model = check_fit(fit)
    folder = run_folder(model, folder)
    osdi = build_ring(folder)
    vdd = model["vdd"]
    table = []
    for key, pairs in fit.get("bands", {}).items():
        for v, f in pairs:
            table.append((int(key), float(v), float(f)))
    if points is None:
        chosen = {0, 31, model["band_4g"], 16}
        points = [(band, v, f) for band, v, f in table
                  if band in chosen and (round(v, 3) in (0.15, 0.45)
                                         or band == model["band_4g"] and round(v, 3) == 0.25)]
    if not points:
        raise ModelError("no measured tuning points to check the ring against")
    expected = [tuning.frequency_hz(model["tuning"], band, v) for band, v, _ in points]
    fastest, slowest = max(expected), min(expected)
    t_stop = 2e-9 + 40 / slowest
    lines = ["* ring_b frequency check"] + common_lines(model, osdi, vdd)[:4]
    for k, (band, v, _) in enumerate(points):
        bits = " ".join(("vdd" if (band >> b) & 1 else "0") for b in range(5))
        lines += ["vc%d c%d 0 %.6g" % (k, k, v),
                  "xr%d vdd 0 c%d %s vdd p%d_0 p%d_1 p%d_2 p%d_3 p%d_4 p%d_5 p%d_6 p%d_7 ring_b"
                  % ((k, k, bits) + (k,) * 8)]
    lines += ["vsupply vdd 0 {vdd}",
              ".ic " + " ".join("v(xr%d.x)=1 v(xr%d.y)=0" % (k, k) for k in range(len(points))),
              ".options reltol=1e-5 method=trap",
              ".control", "pre_osdi %s" % osdi,
              "tran 1p %.6e 0 %.6e uic" % (t_stop, 1 / fastest / STEPS_PER_CYCLE),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata ringcheck.dat %s" % " ".join("v(xr%d.x)" % k for k in range(len(points))),
              ".endc", ".end", ""]
    ngspice(folder, "ringcheck", "\n".join(lines))
    data = read_samples(folder / "ringcheck.dat", ["time"])
    rows = []
    for k, (band, v, f_table) in enumerate(points):
        edges = measure.crossings(data["time"], data["v(xr%d.x)" % k], 0.0, "rise")
        edges = edges[edges > 2e-9]
        f_sim = measure.frequency(edges)
        rows.append({"band": band, "vctrl": v, "f_sim": f_sim, "f_model": expected[k],
                     "f_table": f_table, "model_pct": 100 * (f_sim / expected[k] - 1),
                     "table_pct": 100 * (f_sim / f_table - 1)})
    return {"model_pct": max(abs(r["model_pct"]) for r in rows),
            "table_pct": max(abs(r["table_pct"]) for r in rows), "rows": rows}


# runs from lock

def loop_run(model, folder, osdi, name, edges, levels, f_ring, vctrl, first, t_stop,
             vectors=("v(xring.x)", "v(xring.y)", "v(vctrl)")):
    """One transient of the loop with fixed control levels, started in lock at vctrl.

    The ring starts at the phase that puts its crossing on the lock time of an edge at
    first, and the filter starts at vctrl. The samples lie on a grid of T_REF / 16 that
    holds every lock time of the unmoved edges.
    """
    vdd = model["vdd"]
    sample = T_REF / SAMPLES_PER_REF
    theta = -math.pi / 2 - 2 * math.pi * f_ring * (first + model["lock_delay_s"])
    x0, y0 = ring_state(theta)
    lines = (["* tether-clock model: %s" % name] + common_lines(model, osdi, vdd)
             + timing_sources(model, edges, vdd) + fixed_controls(levels, vdd))
    lines += ["vdiv div 0 0",
              ".ic v(xring.x)=%.9f v(xring.y)=%.9f v(vctrl)=%.6f v(c1)=%.6f v(c2)=%.6f v(iin)=%.6f"
              % (x0, y0, vctrl, vctrl, vctrl, vctrl),
              ".options reltol=1e-5 method=trap interp",
              ".control", "pre_osdi %s" % osdi,
              "save %s" % " ".join(vectors),
              "tran %.6e %.6e 0 %.6e uic" % (sample, t_stop, 1 / f_ring / STEPS_PER_CYCLE),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata %s.dat %s" % (name, " ".join(vectors)),
              ".endc", ".end", ""]
    ngspice(folder, name, "\n".join(lines))
    return read_samples(folder / (name + ".dat"), ["time"] + list(vectors))


def calibrate(model, folder, osdi, levels, f_ring, vctrl, first, cycles=12, steps=3, tol=1e-6):
    """vctrl at which the simulated ring runs at f_ring, open loop, with the run's own
    sources and step.

    Trap runs the ring slow by about (w h)^2 / 12, but the breakpoints of the reference and
    window shorten many steps, so the error is found by simulation rather than formula.
    """
    sample = T_REF / SAMPLES_PER_REF
    edges = first + T_REF * np.arange(cycles)
    t_stop = edges[-1] + model["lock_delay_s"] + sample
    open_loop = dict(levels, gm_en=0, cp_en=0)
    kvco = tuning.kvco_hz_per_v(model["tuning"], model_band(levels), vctrl)
    for _ in range(steps):
        data = loop_run(model, folder, osdi, "calibrate", edges, open_loop, f_ring, vctrl, first,
                        t_stop)
        errors = ring_errors(data["time"], data["v(xring.x)"], data["v(xring.y)"], edges,
                             model["lock_delay_s"], f_ring)
        # a fast ring crosses earlier each cycle
        slope = np.polyfit(edges - edges[0], errors, 1)[0]
        f_sim = f_ring * (1 - slope)
        if abs(f_sim / f_ring - 1) < tol:
            return vctrl
        vctrl += (f_ring - f_sim) / kvco
    raise ModelError("ring stayed %.2g ppm from %.4g GHz after %d calibration runs"
                     % ((f_sim / f_ring - 1) * 1e6, f_ring * 1e-9, steps))


def model_band(levels):
    return sum(levels["band%d" % k] << k for k in range(5))


# phase step from lock

def settle_after_step(fit, step_s=15e-12, folder=None, n=N_LOCK, gm_code=4, keep=False):
    """Settling time of the model after a reference phase step, from lock.

    The loop starts in lock in band_4g with the helper's pump off, as the transistor loop
    runs. After PRE_STEP_CYCLES reference edges the reference moves step_s earlier, so the
    ring is step_s late, and the run goes on for SETTLE_RUN. Returns the time from the step
    until the error stays within 2 ps of its final mean, and the run's figures.
    """
    model = check_fit(fit)
    if gm_code not in GM_CODES:
        raise ModelError("gm code %r is outside 1 to 7" % (gm_code,))
    if n not in range(12, 19):
        raise ModelError("N must be 12 to 18, got %r" % (n,))
    folder = run_folder(model, folder)
    osdi = build_ring(folder)
    band = model["band_4g"]
    f_ring = n * F_REF
    try:
        vctrl = tuning.vctrl_for(model["tuning"], band, f_ring / trap_factor(f_ring))
    except tuning.TuningError as err:
        raise ModelError("band_4g cannot lock at %.3g GHz: %s" % (f_ring * 1e-9, err)) from None

    # reference edges on a grid aligned with the samples, moved by the step
    sample = T_REF / SAMPLES_PER_REF
    first = 4 * sample - model["lock_delay_s"] % sample
    count = PRE_STEP_CYCLES + int(math.ceil(SETTLE_RUN / T_REF)) + 1
    nominal = first + T_REF * np.arange(count)
    edges = nominal - np.where(np.arange(count) >= PRE_STEP_CYCLES, step_s, 0.0)
    t_step = edges[PRE_STEP_CYCLES]
    t_stop = nominal[-1] + model["lock_delay_s"] + sample

    levels = code_levels(band, gm_code, n)
    vctrl = calibrate(model, folder, osdi, levels, f_ring, vctrl, first)
    data = loop_run(model, folder, osdi, "step", edges, levels, f_ring, vctrl, first, t_stop)
    errors = ring_errors(data["time"], data["v(xring.x)"], data["v(xring.y)"], edges[:-1],
                         model["lock_delay_s"], f_ring)
    before = errors[:PRE_STEP_CYCLES]
    settle, final = settle_after(edges[:-1], errors, t_step)
    status = lock_test(errors)
    return {"settle_s": settle, "final_error_s": final, "start_error_s": float(errors[PRE_STEP_CYCLES] - final),
            "locked_before_s": float(np.max(np.abs(before))), "locked": int(status["locked"]),
            "held_s": status["held"], "vctrl_start": vctrl, "vctrl_end": float(data["v(vctrl)"][-1]),
            "band": band, "gm_code": gm_code, "n": n,
            "errors_s": [float(e) for e in errors], "edges_s": [float(e) for e in edges[:-1]]}
