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
import fit as fit_bench  # noqa: E402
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

# the wake step on vctrl is read this long after run rises, once C2 and C3 share it
WAKE_STEP_AT = 2e-9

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


class LoopOutcome(ModelError):
    """The simulated loop did not do what the run waits for (lock, standby, release)."""


# fit

def _real(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError("fit %s must be a finite number, got %r" % (name, value))
    if positive and value <= 0:
        raise ModelError("fit %s must be positive, got %g" % (name, value))
    return float(value)


def check_fit(fit, wake=True):
    """The parts of the fit dict that the model reads, checked and in the model's units.

    wake: the fit must hold the ring's wake error and the helper's sense; a run that never
    stops the ring and holds the pump off (the settling run) does without them.
    """
    if not isinstance(fit, dict):
        raise ModelError("fit must be a dict")
    needed = ["corner", "tuning", "kpd", "band_4g", "lock_delay_s", "droop_v_per_s", "filter"]
    if wake:
        needed += ["wake_error_s", "wake_vtune_v"]
    missing = [key for key in needed if key not in fit]
    if missing:
        raise ModelError("fit lacks %s" % ", ".join(missing))
    corner = str(fit["corner"])
    model = {"corner": corner}
    band = fit["band_4g"]
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < tuning.BANDS:
        raise ModelError("fit band_4g must be a band code from 0 to 31, got %r" % (band,))
    model["band_4g"] = band

    model["tuning"], model["anchor"] = anchored_tuning(fit)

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
    if wake:
        model["wake_error_s"] = _real("wake_error_s", fit["wake_error_s"])
        model["wake_vtune_v"] = _real("wake_vtune_v", fit["wake_vtune_v"])

    filt = fit["filter"]
    if not isinstance(filt, dict):
        raise ModelError("fit filter must be a dict of r1, c1, c2, r3, c3")
    model["filter"] = {key: _real("filter %s" % key, filt.get(key), positive=True)
                       for key in FILTER_KEYS}

    detector = fit.get("detector", {})
    model["linear_s"] = _real("detector linear_s", detector.get("linear_s", DEFAULTS["linear_s"]),
                              positive=True)

    # The window is as wide as the measured plateau needs at the measured gain: the charge
    # then rises with slope Kpd and levels at qsat, as the code-4 sweep does. The sweep's own
    # linear range (within 5 % of a line) is narrower, because the real curve bends before
    # it levels; without qsat the window spans that linear range.
    if "qsat_c" in detector:
        qsat = _real("detector qsat_c", detector["qsat_c"], positive=True)
        model["window_s"] = qsat / tail_currents(model)[4]
    else:
        model["window_s"] = 2 * model["linear_s"]
    helper = fit.get("helper", {})
    if not isinstance(helper, dict):
        raise ModelError("fit helper must be a dict")
    model["icp_a"] = _real("helper icp_a", helper.get("icp_a", DEFAULTS["icp_a"]), positive=True)

    # The pump's sense comes from the helper bench alone. The settling run holds the pump off,
    # so without a measured sense it runs with none.
    if "up_sign" in helper:
        model["up_sign"] = helper["up_sign"]
        if isinstance(model["up_sign"], bool) or model["up_sign"] not in (-1, 1):
            raise ModelError("fit helper up_sign must be -1 or 1, got %r" % (model["up_sign"],))
    elif wake:
        raise ModelError("fit lacks the helper's up_sign (helper bench)")
    else:
        model["up_sign"] = 0
    dead = helper.get("dead_zone_s", DEAD_ZONE.get(corner, DEAD_ZONE["tt"]))
    model["dead_zone_s"] = _real("helper dead_zone_s", dead, positive=True)
    preset = fit.get("preset_v", DEFAULTS["preset_v"])
    if not isinstance(preset, (list, tuple)) or len(preset) != 3:
        raise ModelError("fit preset_v must be [vmid, vlo, vhi]")
    model["preset_v"] = [_real("preset_v", v, positive=True) for v in preset]
    model["vdd"] = _real("vdd", fit.get("vdd", VDD.get(corner, VDD["tt"])), positive=True)
    model["defaulted"] = sorted(
        [name for name, present in (("detector linear_s or qsat_c",
                                     "linear_s" in detector or "qsat_c" in detector),
                                    ("helper icp_a", "icp_a" in helper),
                                    ("helper dead_zone_s", "dead_zone_s" in helper),
                                    ("preset_v", "preset_v" in fit)) if not present])
    return model


def anchored_tuning(fit):
    """The fit's period model with band_4g put on its own measured points, and that anchor.

    The 4.0 GHz band is put on the frequency and slope that its own measured points give at
    vctrl_4g, from a quadratic through those within 35 mV. kvco_4g is a chord over the bench's
    fine step, which on the bending curve lies a few percent off the slope there. A fit
    without the band's points keeps the global form, and the anchor is None.
    """
    band = fit["band_4g"]
    try:
        tuning.period_s(fit["tuning"], 0, 0.3)
    except tuning.TuningError as err:
        raise ModelError("fit tuning: %s" % err) from None
    points = fit.get("bands", {}).get(str(band), fit.get("bands", {}).get(band))
    if points is None or "vctrl_4g" not in fit:
        return fit["tuning"], None
    try:
        f_local, slope = tuning.local_point(points, _real("vctrl_4g", fit["vctrl_4g"]))
        anchored = tuning.anchored(fit["tuning"], band, fit["vctrl_4g"], f_local, slope)
    except tuning.TuningError as err:
        raise ModelError("fit band_4g points: %s" % err) from None
    return anchored, {"f_hz": f_local, "kvco_hz_per_v": slope}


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


def settle_after(times, errors, t_step, tol=SETTLE_TOL, window=LOCK_WINDOW, lock=None):
    """Time from t_step until the error stays within tol of the lock point, and that point.

    lock is the error that the loop held before the step; without it the mean of the last
    window stands in, which reads a loop still in its slow tail as settled early.
    """
    times = measure._vector("times", times, window)
    errors = measure._vector("errors", errors, window)
    measure._same_length(times=times, errors=errors)
    after = times >= t_step
    if np.count_nonzero(after) < window:
        raise measure.MeasureError("fewer than %d errors after the step" % window)
    reference = float(np.mean(errors[after][-window:])) if lock is None else measure._scalar("lock", lock)
    return measure.settle_time(times[after] - t_step, errors[after], reference, tol), reference


def lock_test(errors):
    """The specification's lock test (benches/measure.py) on the model's sampled errors."""
    return measure.lock_status(errors, window=LOCK_WINDOW, tol=LOCK_SPREAD, drift_tol=LOCK_DRIFT)


# ngspice

def run_folder(model, folder=None):
    if folder is None:
        base = os.environ.get("SIGNOFF_DIR")
        folder = Path(base) / "model" if base else ROOT / "build" / "model" / model["corner"]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def build_osdi(folder, names=("ring", "detector")):
    """Compile the Verilog-A models into the run folder; returns pre_osdi lines."""
    if shutil.which("openvaf") is None:
        raise ModelError("openvaf is not on the PATH")
    lines = []
    for name in names:
        target = folder / (name + ".osdi")
        result = subprocess.run(["openvaf", str(MODEL / (name + ".va")), "-o", str(target)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or not target.is_file():
            raise ModelError("openvaf failed on %s.va: %s" % (name, result.stdout.strip()[-400:]))
        lines.append("pre_osdi %s" % target)
    return "\n".join(lines)


_BUILT = {}


def build_cosim(folder, sources, module):
    """Verilate a cosim wrapper and the sources below it into folder/module.so (vlnggen).

    A library built by this process in the same folder is used again.
    """
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not on the PATH")
    target = folder / (module + ".so")
    if _BUILT.get(target) == [str(source) for source in sources] and target.is_file():
        return target
    work = folder / ("vl_" + module)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    # vlnggen names the library after the first argument ending in .v
    link = work / (module + ".v")
    link.symlink_to(Path(sources[0]).resolve())
    arguments = [link.name] + [str(Path(source).resolve()) for source in sources[1:]]
    result = subprocess.run(["ngspice", "vlnggen"] + arguments, cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (work / "vlnggen.log").write_text(result.stdout)
    library = work / (module + ".so")
    if result.returncode != 0 or not library.is_file():
        raise ModelError("vlnggen failed on %s (see %s)" % (sources[0], work / "vlnggen.log"))
    shutil.copyfile(library, target)
    _BUILT[target] = [str(source) for source in sources]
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


def common_lines(model, osdi, vdd, wstop=0.0):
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
        "xring 0 vctrl band0 band1 band2 band3 band4 run x y ring_m wstop=%.6g" % wstop,
        "ndet iin x win gm0 gm1 gm2 gm_en 0 tether_detector_va %s" % tails,
        "xfilter 0 iin vctrl hold preset d_vsel0 d_vsel1 c1 c2 filter_m "
        "r1v=%.6g c1v=%.6g c2v=%.6g r3v=%.6g c3v=%.6g vmid=%.6g vlo=%.6g vhi=%.6g"
        % (filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"], vmid, vlo, vhi),
        "xhelper 0 d_refb d_div d_rstb d_cp_en iin helper_m icp=%.6g tdead=%.6g upsign=%d"
        % (model["icp_a"], model["dead_zone_s"], model["up_sign"]),
        "aref [ref] [d_refb] to_digital",
        "aring [x y] [d_ph0 d_ph2] sign",
        "xslip d_refb d_ph0 d_ph2 d_lead d_quad slipdet_m tlock=%.6g" % model["lock_delay_s"],
    ]


def timing_sources(model, ref_edges, vdd):
    """Reference and detector window from one list of reference edges."""
    width = model["window_s"]
    centre = np.asarray(ref_edges) + model["lock_delay_s"]
    ref = pulse_train(np.asarray(ref_edges) - REF_EDGE / 2, T_REF / 2, REF_EDGE, vdd)
    win = pulse_train(centre - width / 2 - WINDOW_EDGE / 2, width, WINDOW_EDGE, vdd)
    return ["vref ref 0 pwl(%s)" % pwl(ref),
            "vwin win 0 pwl(%s)" % pwl(win)]


ANALOG_CONTROLS = ["run", "band0", "band1", "band2", "band3", "band4", "gm0", "gm1", "gm2",
                   "gm_en", "hold", "preset"]
DIGITAL_CONTROLS = ["cp_en", "rstb", "vsel0", "vsel1"]


def fixed_controls(levels, vdd):
    """Constant controls: sources on the analog pins, pull-ups and pull-downs on the digital."""
    lines = ["v%s %s 0 %.6g" % (pin, pin, vdd if levels[pin] else 0.0) for pin in ANALOG_CONTROLS]
    lines += ["ac_%s d_%s %s" % (pin, pin, "one" if levels[pin] else "zero") for pin in DIGITAL_CONTROLS]
    lines += ["adivider d_div zero", ".model one d_pullup", ".model zero d_pulldown"]
    return lines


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
    osdi = build_osdi(folder)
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
              ".control", osdi,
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
             vectors=("v(x)", "v(y)", "v(vctrl)"), steps_per_cycle=STEPS_PER_CYCLE, reltol=1e-5):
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
    lines += [".ic v(x)=%.9f v(y)=%.9f v(vctrl)=%.6f v(c1)=%.6f v(c2)=%.6f v(iin)=%.6f"
              % (x0, y0, vctrl, vctrl, vctrl, vctrl),
              ".options reltol=%g method=trap interp" % reltol,
              ".control", osdi,
              "save %s" % " ".join(vectors),
              "tran %.6e %.6e 0 %.6e uic" % (sample, t_stop, 1 / f_ring / steps_per_cycle),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata %s.dat %s" % (name, " ".join(vectors)),
              ".endc", ".end", ""]
    ngspice(folder, name, "\n".join(lines))
    return read_samples(folder / (name + ".dat"), ["time"] + list(vectors))


def calibrate(model, folder, osdi, levels, f_ring, vctrl, first, cycles=12, steps=3, tol=1e-6,
              steps_per_cycle=STEPS_PER_CYCLE, reltol=1e-5):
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
                        t_stop, steps_per_cycle=steps_per_cycle, reltol=reltol)
        errors = ring_errors(data["time"], data["v(x)"], data["v(y)"], edges,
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

def settle_after_step(fit, gm_code, step_s=15e-12, folder=None, n=N_LOCK, run_s=SETTLE_RUN):
    """Settling of the model after a reference phase step, from lock.

    The loop starts in lock in band_4g at gm_code with the helper's pump off, as the
    transistor loop runs. After PRE_STEP_CYCLES reference edges the reference moves step_s
    earlier, so the ring is step_s late, and the run goes on for run_s. The settling time runs
    from the step until the error stays within 2 ps of the lock point held before the step.
    """
    model = check_fit(fit, wake=False)
    if isinstance(gm_code, bool) or gm_code not in GM_CODES:
        raise ModelError("gm code %r is outside 1 to 7" % (gm_code,))
    if n not in range(12, 19):
        raise ModelError("N must be 12 to 18, got %r" % (n,))
    run_s = _real("run length", run_s, positive=True)
    if run_s < LOCK_WINDOW * T_REF:
        raise ModelError("a run of %.0f ns after the step holds no lock window" % (run_s * 1e9))
    folder = run_folder(model, folder)
    osdi = build_osdi(folder)
    band = model["band_4g"]
    f_ring = n * F_REF
    try:
        vctrl = tuning.vctrl_for(model["tuning"], band, f_ring / trap_factor(f_ring))
    except tuning.TuningError as err:
        raise ModelError("band_4g cannot lock at %.3g GHz: %s" % (f_ring * 1e-9, err)) from None

    # reference edges on a grid aligned with the samples, moved by the step
    sample = T_REF / SAMPLES_PER_REF
    first = 4 * sample - model["lock_delay_s"] % sample
    count = PRE_STEP_CYCLES + int(math.ceil(run_s / T_REF)) + 1
    nominal = first + T_REF * np.arange(count)
    edges = nominal - np.where(np.arange(count) >= PRE_STEP_CYCLES, step_s, 0.0)
    t_step = edges[PRE_STEP_CYCLES]
    t_stop = nominal[-1] + model["lock_delay_s"] + sample

    levels = code_levels(band, gm_code, n)
    vctrl = calibrate(model, folder, osdi, levels, f_ring, vctrl, first)
    data = loop_run(model, folder, osdi, "step", edges, levels, f_ring, vctrl, first, t_stop)
    errors = ring_errors(data["time"], data["v(x)"], data["v(y)"], edges[:-1],
                         model["lock_delay_s"], f_ring)
    before = errors[:PRE_STEP_CYCLES]
    lock = float(np.mean(before))
    status = lock_test(errors)
    try:
        settle, _ = settle_after(edges[:-1], errors, t_step, lock=lock)
        settled = 1
    except measure.MeasureError:
        settle, settled = edges[-2] - t_step, 0
    return {"settle_s": settle, "settled": settled, "lock_error_s": lock,
            "final_error_s": status["mean"], "start_error_s": float(errors[PRE_STEP_CYCLES] - lock),
            "locked_before_s": float(np.max(np.abs(before - lock))), "locked": int(status["locked"]),
            "held_s": status["hold_error"], "vctrl_start": vctrl, "vctrl_end": float(data["v(vctrl)"][-1]),
            "band": band, "gm_code": gm_code, "n": n, "step_at": PRE_STEP_CYCLES,
            "errors_s": [float(e) for e in errors], "edges_s": [float(e) for e in edges[:-1]]}


# runs with the logic

LOGIC_INPUTS = ["ph2", "refb", "rst_n", "lead", "quad", "reg_we", "a2", "a1", "a0",
                "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0"]
LOGIC_OUTPUTS = ["en", "run", "gm_en", "cp_en", "rstb", "hold", "preset", "vsel1", "vsel0",
                 "samp_en", "pre_en", "band4", "band3", "band2", "band1", "band0",
                 "gm2", "gm1", "gm0", "n4", "n3", "n2", "n1", "n0",
                 "locked", "cal_fail", "wake_fail", "div"]
RESET_CYCLES = 4

# The logic runs are microseconds long, so they take 40 steps a ring cycle and reltol 1e-4.
# Trap then runs the ring about 0.2 % slow, a constant offset that the loop takes up, and
# the phase is still read to well under 0.1 ps from the samples.
LOGIC_STEPS = 40
LOGIC_RELTOL = 1e-4
REG_CTRL, REG_N, REG_BAND, REG_GM = 0, 1, 2, 3


def rtl_constant(name, path=ROOT / "rtl/tether_ctrl.sv"):
    """A localparam of the logic, read from its source so that it exists once."""
    if not Path(path).is_file():
        raise ModelError("logic source %s not found" % path)
    match = re.search(r"localparam\s+int\s+%s\s*=\s*(\d+)\s*;" % name, Path(path).read_text())
    if not match:
        raise ModelError("%s has no localparam int %s" % (path, name))
    return int(match.group(1))


def build_logic(folder):
    """d_cosim library of the logic with the model's divider in one wrapper."""
    sources = [MODEL / "tether_model_cosim.sv", ROOT / "rtl/tether_ctrl.sv", MODEL / "tether_divider.sv"]
    for path in sources:
        if not path.is_file():
            raise ModelError("missing %s" % path)
    build_cosim(folder, sources, "tether_model_cosim")


def register_source(folder, name, writes, edges):
    """reg_we, reg_addr and reg_wdata from an XSPICE d_source file; a write at edge k is
    held for one reference period around refb edge k, which takes it."""
    rows = {0.0: {}}
    for k, address, data in sorted(writes):
        if not 1 <= k < len(edges):
            raise ModelError("register write at edge %d is outside the run" % k)
        levels = {"reg_we": 1}
        levels.update({"a%d" % bit: (address >> bit) & 1 for bit in range(3)})
        levels.update({"w%d" % bit: (data >> bit) & 1 for bit in range(8)})
        # a write on the next edge takes over where this one ends
        rows[round(edges[k] - T_REF / 2, 15)] = levels
        rows.setdefault(round(edges[k] + T_REF / 2, 15), {})
    pins = LOGIC_INPUTS[5:]
    path = folder / ("%s_registers.txt" % name)
    path.write_text("".join("%.6e %s\n" % (time, " ".join("1s" if rows[time].get(pin) else "0s"
                                                          for pin in pins))
                            for time in sorted(rows)))
    return path


OBSERVED = ["locked", "cal_fail", "wake_fail", "vsel0", "vsel1", "div", "cp_en"]


def logic_lines(vdd, release, registers, merged=()):
    """The logic and divider through d_cosim, with bridges on the pins that analog parts
    read or that a run observes.

    Register inputs named in merged come in as p_ nodes, for the caller to combine with
    writes of its own into the d_ nodes.
    """
    digital = ["d_" + pin for pin in LOGIC_INPUTS]
    outputs = ["d_" + pin for pin in LOGIC_OUTPUTS]
    sources = [("p_" if pin in merged else "d_") + pin for pin in LOGIC_INPUTS[5:]]
    bridged = ANALOG_CONTROLS + OBSERVED
    return [
        "vrst rst_n 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (release, release + REF_EDGE),
        "areset [rst_n] [d_rst_n] to_digital",
        "aregs [%s] registers" % " ".join(sources),
        ".model registers d_source input_file=\"%s\"" % registers.name,
        "actrl [%s] [%s] logic" % (" ".join(digital), " ".join(outputs)),
        ".model logic d_cosim simulation=\"./tether_model_cosim.so\" delay=10p",
        "acontrols [%s] [%s] to_analog" % (" ".join("d_" + pin for pin in bridged), " ".join(bridged)),
    ]


def sar_bands(model, n, vctrl):
    """Bands that the binary search visits, for the step size of a run that holds them."""
    target = n * F_REF
    base, visited = 0, []
    for bit in range(4, -1, -1):
        band = base | (1 << bit)
        visited.append(band)
        if tuning.frequency_hz(model["tuning"], band, vctrl) >= target:
            base = band
    result = max(base, 0)
    visited += [result, min(result + 1, tuning.BANDS - 1), max(result - 1, 0)]
    return sorted(set(visited))


def logic_run(model, folder, osdi, name, edges, writes, release, t_stop, steps_per_cycle,
              f_max, stop_on_lock=False, ic=None, extra=(), wstop=0.0, stop_node=None,
              more_vectors=(), merged=()):
    """One transient of the whole model with the logic; samples every T_REF / 16."""
    vdd = model["vdd"]
    sample = T_REF / SAMPLES_PER_REF
    vmid = model["preset_v"][0]
    state = {"x": 1.0, "y": 0.0, "vctrl": vmid, "c1": vmid, "c2": vmid, "iin": vmid}
    state.update(ic or {})
    vectors = ["v(x)", "v(y)", "v(vctrl)", "v(div)", "v(locked)", "v(cal_fail)", "v(wake_fail)",
               "v(run)", "v(hold)", "v(preset)", "v(vsel0)", "v(vsel1)", "v(cp_en)"]
    vectors += ["v(band%d)" % k for k in range(5)] + ["v(gm%d)" % k for k in range(3)]
    vectors += list(more_vectors)
    lines = (["* tether-clock model: %s" % name] + common_lines(model, osdi, vdd, wstop)
             + timing_sources(model, edges, vdd)
             + logic_lines(vdd, release, register_source(folder, name, writes, edges), merged)
             + list(extra))
    lines += [".ic " + " ".join("v(%s)=%.9f" % item for item in state.items()),
              ".options reltol=%g method=trap interp" % LOGIC_RELTOL,
              ".control", osdi,
              "save %s" % " ".join(vectors)]
    if stop_on_lock:
        lines.append("stop when v(locked) > %.4g" % (vdd / 2))
    if stop_node:
        lines.append("stop when v(%s) > %.4g" % (stop_node, vdd / 2))
    lines += ["tran %.6e %.6e 0 %.6e uic" % (sample, t_stop, 1 / f_max / steps_per_cycle),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              "wrdata %s.dat %s" % (name, " ".join(vectors)),
              ".endc", ".end", ""]
    ngspice(folder, name, "\n".join(lines))
    return read_samples(folder / (name + ".dat"), ["time"] + vectors)


def level_at(data, pin, t, vdd):
    return int(np.interp(t, data["time"], data["v(%s)" % pin]) > vdd / 2)


def code_at(data, prefix, bits, t, vdd):
    return sum(level_at(data, "%s%d" % (prefix, k), t, vdd) << k for k in range(bits))


def rising_time(data, pin, vdd, after=0.0):
    t = data["time"]
    edges = measure.crossings(t, data["v(%s)" % pin], vdd / 2, "rise")
    edges = edges[edges >= after]
    return float(edges[0]) if edges.size else None


def calibrated_gm(data, vdd):
    """gm code at the end of the last preset, before Acquire runs the gm at its largest code."""
    t = data["time"]
    preset = t[data["v(preset)"] > vdd / 2]
    if not preset.size:
        raise ModelError("the logic never preset the filter")
    return code_at(data, "gm", 3, preset[-1] - T_REF / 4, vdd)


def kvco_count(data, vdd, window, settle):
    """The logic's Kvco count E from the edges of div, both ways: the count in the window at the
    lower level less that in the window at the upper one.

    window is KVCO_WINDOW. The calibration leaves vmid for vlo, vhi or both, so the last such
    span tells the case. At vhi the window below ends where the span begins, and below is vlo
    when vsel went straight from vlo to vhi, both windows then being half as long. At vlo the
    window at vmid begins settle cycles after the span ends.
    """
    t = data["time"]
    vsel0, vsel1 = data["v(vsel0)"] > vdd / 2, data["v(vsel1)"] > vdd / 2
    div_edges = np.sort(np.concatenate([measure.crossings(t, data["v(div)"], vdd / 2, edge)
                                        for edge in ("rise", "fall")]))

    def edges_before(stop):
        return int(np.count_nonzero((div_edges > stop - window * T_REF) & (div_edges <= stop)))

    spans = [(np.flatnonzero(mask)[-1], mask, upper)
             for mask, upper in ((vsel0 & ~vsel1, False), (vsel1 & ~vsel0, True)) if np.any(mask)]
    if not spans:
        raise ModelError("the logic never set the filter to vlo or vhi for a Kvco count")
    last, mask, upper = max(spans, key=lambda span: span[0])
    if upper:
        outside = np.flatnonzero(~mask[:last])
        begin = t[outside[-1] + 1] if outside.size else t[0]
        low = np.flatnonzero(vsel0 & ~vsel1 & (t < begin))
        if low.size and begin - t[low[-1]] < T_REF / 2:
            window //= 2
        return edges_before(begin) - edges_before(t[last])
    after = t[last] + (settle + window) * T_REF
    if after > t[-1]:
        raise ModelError("the run ends before the Kvco window at vmid")
    return edges_before(t[last]) - edges_before(after)


def first_edge(model):
    """First reference edge, placed so that every lock time falls on the sample grid."""
    sample = T_REF / SAMPLES_PER_REF
    return 4 * sample - model["lock_delay_s"] % sample


def cold_start(fit, folder=None, n=N_LOCK, limit_s=14e-6, keep_data=False):
    """Reset to the logic's locked bit, through bias wait, band search, neighbour check,
    Kvco count and acquire, from a ring held at rest and a filter at vmid.

    Returns the time from the release of rst_n to locked, the band, gm code and Kvco count
    that the logic chose, and the phase errors of the last 20 cycles before lock.
    """
    model = check_fit(fit)
    folder = run_folder(model, folder)
    osdi = build_osdi(folder)
    build_logic(folder)
    vdd = model["vdd"]
    vmid, vlo, _ = model["preset_v"]
    f_max = max(tuning.frequency_hz(model["tuning"], band, vlo - 0.02)
                for band in sar_bands(model, n, vmid))
    first = first_edge(model)
    count = int(math.ceil(limit_s / T_REF)) + RESET_CYCLES + 2
    edges = first + T_REF * np.arange(count)
    release = edges[RESET_CYCLES] - T_REF / 2
    writes = [] if n == N_LOCK else [(RESET_CYCLES + 3, REG_N, n)]
    t_stop = release + limit_s
    data = logic_run(model, folder, osdi, "cold_start", edges, writes, release, t_stop,
                     LOGIC_STEPS, f_max, stop_on_lock=True, stop_node="cal_fail")
    t = data["time"]
    locked_at = rising_time(data, "locked", vdd, release)
    result = {"cal_fail": level_at(data, "cal_fail", t[-1], vdd), "limit_s": limit_s}
    if locked_at is None:
        result.update({"locked": 0, "lock_time_s": t[-1] - release})
    else:
        result.update({"locked": 1, "lock_time_s": locked_at - release})
        before = edges[(edges + model["lock_delay_s"] <= t[-1]) & (edges < locked_at)]
        errors = ring_errors(t, data["v(x)"], data["v(y)"], before[-LOCK_WINDOW:],
                             model["lock_delay_s"], n * F_REF)
        status = lock_test(errors)
        result.update({"phase_locked": int(status["locked"]), "held_s": status["hold_error"],
                       "moved_s": abs(status["drift"]), "errors_s": [float(e) for e in errors]})
    t_end = t[-1] - T_REF / 4
    result["band"] = code_at(data, "band", 5, t_end, vdd)
    result["gm_code"] = calibrated_gm(data, vdd)
    try:
        result["kvco_count"] = kvco_count(data, vdd, rtl_constant("KVCO_WINDOW"),
                                          rtl_constant("PRESET_SETTLE"))
    except ModelError:
        result["kvco_count"] = None
    if keep_data:
        result["data"] = data
    return result


def gm_code_for(model, n, vctrl_mid):
    """The gm code that the logic's calibration gives, from the period model.

    E is the count of divided-ring edges, both ways, at the lower level of the counted span less
    that at its upper level, span and window being those that fit.count_levels gives for the
    band's frequency at vmid. The lower window's edges above the target bend D = E / 2 to the
    slope at the lock (fit.slope_count), and fit.gm_code turns that into the code.
    """
    search_window = rtl_constant("SEARCH_WINDOW")
    target = rtl_constant("GM_TARGET")
    vmid, vlo, vhi = model["preset_v"]
    band = model["band_4g"]
    try:
        *levels, window = fit_bench.count_levels(tuning.frequency_hz(model["tuning"], band, vmid),
                                                 n, {"vmid": vmid, "vlo": vlo, "vhi": vhi},
                                                 rtl_constant("KVCO_WINDOW"), search_window)
    except fit_bench.FitError as err:
        raise ModelError("no Kvco count in band %d: %s" % (band, err)) from None
    edges = [2 * tuning.frequency_hz(model["tuning"], band, v) / n * window * T_REF for v in levels]
    difference = int(math.floor(edges[0]) - math.floor(edges[1]))
    if difference <= 0:
        raise ModelError("band %d does not slow down from %.3f to %.3f V" % (band, *levels))
    excess = int(math.floor(edges[0])) - 2 * window
    whole = window != rtl_constant("KVCO_WINDOW")
    count = fit_bench.slope_count(difference / 2, excess / 2, whole, rtl_constant("KVCO_BEND"))
    if count <= 0:
        return 7, difference
    return fit_bench.gm_code(count, target), difference


def wake_step_line(vdd, charge):
    """A source that puts charge on C2 as run rises once wake_req is high, and never else."""
    return ("bwake 0 c2 i = v(wake_req) > %.6g ? %.6g * max(ddt(v(run)), 0) : 0"
            % (vdd / 2, charge / vdd))


def relock(fit, folder=None, n=N_LOCK, from_reset=False, standby_cycles=100, settle_cycles=150,
           after_s=0.5e-6, limit_s=None, keep_data=False):
    """Phase error after_s after wake from a standby of 100 us, from lock.

    The logic is given band_4g and the gm code that its calibration would choose through
    the manual path, whose preset holds the filter at the vctrl where the model's ring runs
    at N x 250 MHz (found open loop with the run's own step). The helper realigns the freshly
    released divider and moves vctrl away from the preset, and the logic keeps it on until the
    sampling loop has taken the ring back. With from_reset the logic runs its own cold start
    instead, from vmid. Then settle_cycles after the locked bit it is written into standby,
    and standby_cycles later out of it. The standby is shortened in time, so the filter's droop over 100 us is drawn
    from C1 as a current scaled by 100 us over the simulated standby, and the stopped ring
    turns by the fit's wake error over the same span. As run rises at wake, C2 and C3 take
    the charge that leaves vtune at the fit's wake_vtune_v from the free ring's, as the
    header leaves the transistor ring's.

    The logic declares lock once the count has matched and quad has held for 64 cycles,
    which passes with the phase still swinging by tens of ps, so the phase is given
    settle_cycles more before standby. Errors are taken against the lock point (the
    detector's zero at lock_delay_s after the reference edge), and the spread of the last
    20 errors before standby is returned with them.
    """
    model = check_fit(fit)
    if n not in range(12, 19):
        raise ModelError("N must be 12 to 18, got %r" % (n,))
    folder = run_folder(model, folder)
    osdi = build_osdi(folder)
    build_logic(folder)
    vdd = model["vdd"]
    f_ring = n * F_REF
    vmid, vlo, _ = model["preset_v"]
    if limit_s is None:
        limit_s = 18e-6 if from_reset else 8e-6

    first = first_edge(model)
    count = int(math.ceil(limit_s / T_REF)) + RESET_CYCLES + 2
    edges = first + T_REF * np.arange(count)
    release = edges[RESET_CYCLES] - T_REF / 2
    start = RESET_CYCLES + 4
    writes = [] if n == N_LOCK else [(start, REG_N, n)]
    if from_reset:
        bands = sar_bands(model, n, vmid)
    else:
        band = model["band_4g"]
        gm_code, _ = gm_code_for(model, n, vmid)
        writes += [(start + 1, REG_CTRL, 2), (start + 2, REG_BAND, band), (start + 3, REG_GM, gm_code)]
        bands = [band]
        try:
            guess = tuning.vctrl_for(model["tuning"], band, f_ring)
        except tuning.TuningError as err:
            raise ModelError("band_4g cannot lock at %.3g GHz: %s" % (f_ring * 1e-9, err)) from None
        lock_vctrl = calibrate(model, folder, osdi, code_levels(band, gm_code, n), f_ring, guess,
                               first, tol=20e-6, steps_per_cycle=LOGIC_STEPS, reltol=LOGIC_RELTOL)
        model = dict(model, preset_v=[lock_vctrl, vlo, model["preset_v"][2]])
    f_max = max(max(tuning.frequency_hz(model["tuning"], band, vlo - 0.02) for band in bands), f_ring)
    manual_bit = 0 if from_reset else 2

    # standby and wake writes follow the locked bit, each one reference cycle long
    standby = standby_cycles * T_REF
    scale = 100e-6 / standby
    filt = model["filter"]
    droop_current = -model["droop_v_per_s"] * (filt["c1"] + filt["c2"] + filt["c3"]) * scale
    wstop = -2 * math.pi * f_ring * model["wake_error_s"] / standby
    wake_charge = model["wake_vtune_v"] * (filt["c2"] + filt["c3"])
    extra = [
        "alock d_locked lock_late settle",
        ".model settle d_buffer rise_delay=%.6e fall_delay=1p" % (settle_cycles * T_REF),
        "aone one high",
        ".model high d_pullup",
        "azero zero low",
        ".model low d_pulldown",
        "asb one lock_late zero zero sb sbb latch",
        ".model latch d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p",
        "asbd sb sb_late span",
        "asbn sb_late sb_late_b inverter",
        "asbw [sb sb_late_b] we_sb gate",
        "awk sb wk standby",
        ".model standby d_buffer rise_delay=%.6e fall_delay=1p" % standby,
        "awkd wk wk_late span",
        "awkn wk_late wk_late_b inverter",
        "awkw [wk wk_late_b] we_wk gate",
        ".model span d_buffer rise_delay=6n fall_delay=1p",
        ".model inverter d_inverter rise_delay=1p fall_delay=1p",
        ".model gate d_and rise_delay=1p fall_delay=1p",
        "awe [p_reg_we we_sb we_wk] d_reg_we either",
        "aw0 [p_w0 we_sb] d_w0 either",
        ("aw1 [p_w1 we_sb we_wk] d_w1 either" if manual_bit else "aw1 p_w1 d_w1 passing"),
        ".model passing d_buffer rise_delay=1p fall_delay=1p",
        ".model either d_or rise_delay=1p fall_delay=1p",
        "adone wk done_d wakerun",
        ".model wakerun d_buffer rise_delay=%.6e fall_delay=1p" % (after_s + 130 * T_REF),
        "amarks [sb wk done_d] [standby_req wake_req done] marks",
        ".model marks dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p",
        # droop of the held filter, drawn from C1 while hold is high
        "gdroop c1 0 hold 0 %.6g" % (droop_current / vdd),
        wake_step_line(vdd, wake_charge),
    ]
    lines_extra = extra
    data = logic_run(model, folder, osdi, "relock", edges, writes, release, release + limit_s,
                     LOGIC_STEPS, f_max, extra=lines_extra, wstop=wstop, stop_node="done",
                     merged=("reg_we", "w0", "w1"),
                     more_vectors=("v(standby_req)", "v(wake_req)", "v(done)"))
    t = data["time"]
    locked_at = rising_time(data, "locked", vdd, release)
    if locked_at is None:
        raise LoopOutcome("relock: the logic did not lock within %.3g us (cal_fail %d)"
                         % (limit_s * 1e6, level_at(data, "cal_fail", t[-1], vdd)))
    hold_at = rising_time(data, "hold", vdd, locked_at)
    if hold_at is None:
        raise LoopOutcome("relock: the logic never entered standby")
    wake_at = rising_time(data, "run", vdd, hold_at)
    if wake_at is None:
        raise LoopOutcome("relock: the ring was never released from standby")
    if t[-1] < wake_at + after_s + LOCK_WINDOW * T_REF:
        raise ModelError("relock: the run ended %.3g us after wake" % ((t[-1] - wake_at) * 1e6))

    usable = edges[edges + model["lock_delay_s"] <= t[-1]]
    before = usable[usable < hold_at][-LOCK_WINDOW:]
    errors_before = ring_errors(t, data["v(x)"], data["v(y)"], before, model["lock_delay_s"], f_ring)
    status = lock_test(errors_before)
    after = usable[usable > wake_at]
    errors = ring_errors(t, data["v(x)"], data["v(y)"], after, model["lock_delay_s"], f_ring)
    at = np.flatnonzero(after - wake_at >= after_s)[0]
    vctrl = data["v(vctrl)"]
    held = (t > hold_at + 2 * T_REF) & (t < wake_at - T_REF)
    result = {
        "relock_error_s": float(errors[at]),
        "worst_after_s": float(np.max(np.abs(errors[at:at + LOCK_WINDOW]))),
        "first_error_s": float(errors[0]),
        "locked_before": int(status["locked"]), "held_before_s": status["hold_error"],
        "error_before_s": float(errors_before[-1]),
        "lock_time_s": locked_at - release, "standby_s": wake_at - hold_at,
        "droop_v": float(vctrl[held][-1] - vctrl[held][0]) if np.any(held) else None,
        "wake_fail": level_at(data, "wake_fail", t[-1], vdd),
        "relocked": level_at(data, "locked", t[-1], vdd),
        "wake_lock_s": (None if rising_time(data, "locked", vdd, wake_at) is None
                        else rising_time(data, "locked", vdd, wake_at) - wake_at),
        "band": code_at(data, "band", 5, wake_at, vdd), "gm_code": code_at(data, "gm", 3, hold_at, vdd),
        "wake_charge_c": wake_charge,
        "wake_step_v": float(np.interp(wake_at + WAKE_STEP_AT, t, vctrl)
                             - np.interp(wake_at - T_REF / 4, t, vctrl)),
        "errors_s": [float(e) for e in errors], "edges_s": [float(e - wake_at) for e in after],
    }
    if from_reset:
        result["kvco_count"] = kvco_count(data, vdd, rtl_constant("KVCO_WINDOW"),
                                          rtl_constant("PRESET_SETTLE"))
    else:
        result["preset_vctrl"] = model["preset_v"][0]
    if keep_data:
        result["data"] = data
    return result


# command line

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(fit, runs, folder=None):
    """Run the model on a fit and print its figures as name = number."""
    model = check_fit(fit)
    if model["kpd_scaled_codes"]:
        print("gm codes %s take the measured Kpd per tail unit"
              % ", ".join(map(str, model["kpd_scaled_codes"])), file=sys.stderr)
    if model["defaulted"]:
        print("the fit has no %s; the plan's values stand in" % ", ".join(model["defaulted"]),
              file=sys.stderr)
    figures = emitted(detector_window_ps=model["window_s"] * 1e12)
    if model["anchor"] is None:
        print("band_4g has no measured points near vctrl_4g, so its curve is not anchored",
              file=sys.stderr)
    else:
        # the fit's own period model against the local slope that the anchor takes
        gain = tuning.kvco_hz_per_v(fit["tuning"], model["band_4g"], float(fit["vctrl_4g"]))
        local = model["anchor"]["kvco_hz_per_v"]
        figures.update(emitted(ring_local_kvco_ghz_per_v=local * 1e-9,
                               fit_kvco_err_pct=100 * (gain / local - 1)))
    if "ring" in runs:
        start = cpu_seconds()
        check = check_ring(fit, folder)
        figures.update(emitted(ring_model_err_pct=check["model_pct"],
                               ring_table_err_pct=check["table_pct"],
                               ring_cpu_s=cpu_seconds() - start))
    if "step" in runs:
        start = cpu_seconds()
        # the code the logic's rule gives on the model's own count, as the relock run sets it
        code, _ = gm_code_for(model, N_LOCK, model["preset_v"][0])
        step = settle_after_step(fit, code, folder=folder)
        figures.update(emitted(settle_ns=step["settle_s"] * 1e9, step_gm_code=code,
                               step_start_ps=step["start_error_s"] * 1e12,
                               step_settled=step["settled"], step_locked=step["locked"],
                               step_cpu_s=cpu_seconds() - start))

    if "cold" in runs:
        start = cpu_seconds()
        cold = cold_start(fit, folder)
        found = dict(cold_start_us=cold["lock_time_s"] * 1e6, cold_locked=cold["locked"],
                     cal_fail=cold["cal_fail"], search_band=cold["band"],
                     search_gm_code=cold["gm_code"])
        if cold["kvco_count"] is not None:
            found["search_kvco_count"] = cold["kvco_count"]
        if cold["locked"]:
            found["cold_last_error_ps"] = cold["errors_s"][-1] * 1e12
        found["cold_cpu_s"] = cpu_seconds() - start
        figures.update(emitted(**found))
    if "relock" in runs:
        start = cpu_seconds()
        wake = relock(fit, folder)
        figures.update(emitted(
            relock_ps=abs(wake["relock_error_s"]) * 1e12,
            relock_worst_after_ps=wake["worst_after_s"] * 1e12,
            wake_first_error_ps=wake["first_error_s"] * 1e12,
            wake_step_mv=wake["wake_step_v"] * 1e3,
            standby_droop_mv=(wake["droop_v"] or 0.0) * 1e3,
            error_before_standby_ps=wake["error_before_s"] * 1e12,
            spread_before_standby_ps=wake["held_before_s"] * 1e12,
            wake_relocked=wake["relocked"], wake_fail=wake["wake_fail"],
            relock_cpu_s=cpu_seconds() - start))
        if wake["wake_lock_s"] is not None:
            figures.update(emitted(wake_lock_us=wake["wake_lock_s"] * 1e6))
    return figures


def emitted(**figures):
    for name, value in figures.items():
        spice.emit(name, value)
    return figures



def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", type=Path, help="fit dict as JSON")
    parser.add_argument("--runs", default="ring,step,cold,relock",
                        help="comma-separated: ring, step, cold, relock")
    parser.add_argument("--folder", type=Path, help="run folder (default build/model/CORNER)")
    args = parser.parse_args(argv)
    runs = [name for name in args.runs.split(",") if name]
    unknown = set(runs) - {"ring", "step", "cold", "relock"}
    if unknown or not runs:
        parser.error("unknown run: %s" % ", ".join(sorted(unknown)) if unknown else "no run named")
    if not args.fit.is_file():
        parser.error("no fit at %s" % args.fit)
    try:
        fit = json.loads(args.fit.read_text())
    except ValueError as err:
        parser.error("%s is not JSON (%s)" % (args.fit, err))
    report(fit, runs, args.folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError, spice.SimError, tuning.TuningError) as err:
        print("model run failed: %s" % err, file=sys.stderr)
        sys.exit(1)
