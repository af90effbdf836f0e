"""Whole tether-clock loop at one corner: the phase-step settling run and the transistor lock check."""

import argparse
import importlib.util
import json
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 250e6
N_LOOP = 16
F_TARGET = N_LOOP * F_REF
T_REF = 1 / F_REF
T_RING = 1 / F_TARGET
GM_CODES = range(1, 8)

# run schedule
RING_SETTLE = 6e-9
MAX_STEPS = (4e-12, 3e-12)
# The direct run has stopped on a time step too small at a reference edge at 3 ps (ff), so it
# may fall back once more.
DIRECT_STEPS = (4e-12, 3e-12, 2e-12)
EDGE = 20e-12

# calibration in the closed run's own deck with the gm disabled
CAL_CYCLES = 2
CAL_TOL = 10e-6
CAL_RUNS = 6
# the spur bench's loop pulls in from its start, so it needs only the neighbourhood of lock
COARSE_CAL_TOL = 1e-3

# The 450-fin ring header couples its gate (vtune, and vctrl through the tuning switch) to
# nodes that start at zero, so vtune jumps by about 50 mV in the first picoseconds of a run
# and then relaxes through the filter for tens of nanoseconds. Each calibration run starts
# both lower by the jump that the previous run showed at KICK_TIME, and a run is accepted
# only once that jump is below KICK_TOL.
KICK_TIME = 0.2e-9
KICK_TOL = 1e-3

# Started from rest with its band bank at the held level, the transistor ring runs about 0.7 %
# fast at first and settles over about 12 ns at ss, as the bank's plates and lines come down
# from where the ring's first swing pushes them. A calibration run then read about 200 ppm off
# the settled ring, and the closed runs drifted by as much. So every run of the transistor
# ring after the first starts from the ring's state at one of its rising edges at least
# SNAPSHOT_BEFORE before the end of the run before it.
SNAPSHOT_BEFORE = 0.6e-9

# phase step and lock
PHASE_STEP = 15e-12
PRE_CYCLES = 10
PRE_MEAN = 4
POST_CYCLES = 40
# The run after the step lasts POST_CYCLES, or POST_CYCLES_LONG where the model takes so long
# to settle against its own lock point that the lock window and POST_MARGIN cycles do not fit
# after it; R1 C1's tail then still drifts by about the lock test's 1 ps (at ff, gm code 2
# drifted 1.13 ps over cycles 52 to 72 after the step). A run that has not held lock by its
# end runs again for POST_CYCLES_LONG. The transistors may settle up to model_agreement's 20 %
# slower than the model, so the choice reads the model's time stretched by MODEL_SLACK; at tt
# gm code 3 (model 64 ns) the 40-cycle run missed lock and its rerun cost 326 CPU-s more.
POST_CYCLES_LONG = 90
MODEL_SLACK = 1.2
POST_MARGIN = 4
LOCK_WINDOW = 20
SETTLE_TOL = 2e-12

# The model runs after the step for as long as the longest settling run may.
MODEL_RUN = POST_CYCLES_LONG * T_REF

# Lock point in the run's own deck. The ring is held at each level of offset about the
# fitted lock for two cycles and the second cycle of each pair is read, so that the gm's
# memory of the previous level stays out of the charge. A zero beyond ZERO_SPAN from the
# middle of the levels is swept again about itself.
ZERO_LEVELS = 1e-12 * np.array([-6.0, -2.0, 2.0, 6.0])
ZERO_HOLD = 2
ZERO_SPAN = 10e-12
ZERO_SWEEPS = 2

# The settling run swaps the ring and divider for their fitted models. The clock buffers sit
# outside the loop and their load on the ring, with the ring's dummy loads, is in its fitted
# tuning. The helper's PFD and
# charge pump are off in lock and the slip detector only reports to the logic, and their kit
# flip-flops cost half the run's CPU, so these three are swapped as well. All of them run on
# transistors in the ten-cycle check.
SETTLING_STAND_INS = ["ring", "ringload", "divider", "clkbuf", "pfd", "cp", "slipdet"]

# Transistor check: the loop holds lock at its own charge zero for CHECK_PRE cycles, which
# lets the filter's start-up transient pass, and then the reference steps CHECK_OFFSET early.
CHECK_PRE = 6
CHECK_CYCLES = 10
CHECK_OFFSET = 10e-12

# sign of the correction from the first pulses' steps on C2, read from PULSE_BEFORE ahead of
# each reference edge
SIGN_PULSES = 3
PULSE_BEFORE = 50e-12

# Helper run: the transistor loop with the gm off and the helper's pump on, from a ring
# HELPER_SLOW below 4.0 GHz on the fit's Kvco. rstb releases the divider and PFD HELPER_LEAD
# before a reference edge, so the first div edge comes a ring cycle or two after refb, late as
# a slow ring's, and the run goes on for HELPER_CYCLES reference cycles, read from the first to
# the last. The ring is also read from HELPER_FROM to the release, with the PFD in reset.
HELPER_SLOW = 0.015
HELPER_SLOW_RANGE = (0.005, 0.03)
HELPER_CYCLES = 6
HELPER_FIRST = 2e-9
HELPER_LEAD = 50e-12
HELPER_FROM = 0.5e-9
# At ff the run stopped on a time step too small just after a reference edge at the check's
# 3 ps, and ran through at 2 ps.
HELPER_LAST_STEP = 2e-12

# the logic waits BIAS_SETTLE cycles after reset, and its lock needs two count windows of
# 64 cycles and 64 cycles of steady quad
LOGIC_BIAS_CYCLES = 50
LOGIC_LOCK_CYCLES = 128

FILTER_NODES = ["xtop.xfilter.c1", "xtop.xfilter.c2"]

DEFAULT_CONTROLS = {"en": 1, "run": 1, "gm_en": 1, "cp_en": 0, "rstb": 1, "hold": 0,
                    "preset": 0, "vsel0": 0, "vsel1": 0, "samp_en": 1, "pre_en": 1}
OUTPUTS = {"ck_i", "ck_ib", "ck_q", "ck_qb", "refb", "div", "lead", "quad"}


class MissingPiece(RuntimeError):
    pass


def load_module(name, path):
    """A project module loaded by path, so that it cannot clash with a bench module."""
    if not path.is_file():
        raise MissingPiece("%s is missing" % path.relative_to(ROOT))
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fit_module():
    """benches/fit.py, loaded once."""
    global _FIT
    if _FIT is None:
        _FIT = load_module("fit", ROOT / "benches/fit.py")
    return _FIT


_FIT = None


# gm code as the logic sets it

class GmCodeError(ValueError):
    pass


def gm_codes(tuning, band, preset, n=N_LOOP, rtl=None):
    """The gm codes that the logic's Kvco count can give in band at divide ratio n, and the count.

    preset: the bias cell's levels {vmid, vlo, vhi}. The count is read on the fitted period model
    over the span that the search's read of the band picks, as fit.count_sides gives it. The logic's count
    may be off by count_error(n) either way, so both ends are taken, and where they round apart
    the loop may run at any code between them. A band that the search can read on either side
    of vmid adds the other side's codes.
    """
    fit = fit_module()
    if n not in fit.N_RANGE:
        raise GmCodeError("N must be from 12 to 18, got %r" % (n,))
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < fit.BANDS:
        raise GmCodeError("band must be a code from 0 to 31, got %r" % (band,))
    try:
        preset = fit.checked_preset(preset)
    except fit.FitError as err:
        raise GmCodeError(str(err)) from None
    window, gm_target = fit.rtl_constants() if rtl is None else fit.rtl_constants(rtl)
    search_window = fit.rtl_parameters(("SEARCH_WINDOW",), *(() if rtl is None else (rtl,)))
    counts = fit.kvco_counts(tuning, band, n, preset, window, search_window["SEARCH_WINDOW"])
    bend = fit.rtl_bend() if rtl is None else fit.rtl_bend(rtl)
    rules = fit.rule_counts(tuning, band, n, preset, window, search_window["SEARCH_WINDOW"], bend)
    try:
        low, high = fit.code_span(rules, n, gm_target)
    except fit.FitError as err:
        raise GmCodeError("band %d gives no gm code: %s" % (band, err)) from None
    return tuple(range(low, high + 1)), float(counts[0])


def fit_codes(fit):
    """The gm codes of the fit's 4.0 GHz band at N = 16, and the count, from its preset levels."""
    preset = fit.get("preset_v")
    if "tuning" not in fit or not isinstance(preset, (list, tuple)) or len(preset) != 3:
        raise MissingPiece("the fit has no tuning or no preset levels, so the gm code is unknown")
    return gm_codes(fit["tuning"], fit["band_4g"],
                    {"vmid": preset[0], "vlo": preset[1], "vhi": preset[2]})


def add_gains(corner, fit, codes):
    """Kpd and lock delay at the middle output of every code in codes, into the fit, and the
    check of gm code 4's gain block against the fit's wide sweep, printed.

    Every code, and code 4 whether the logic sets it or not, gets a short sweep across the wide
    sweep's lock point, all in one transient as the fit's gain blocks run, so no Kpd that a run
    reads comes from the wide sweep. The pulse timing does not depend on the code, so a code's
    lock delay differs from the wide sweep's by the shift of its lock point.
    """
    fit_bench = fit_module()
    detector = fit_bench.detector
    sweep = fit.get("detector", {})
    if "lead_lock_s" not in sweep or "centre_delay_s" not in sweep:
        raise MissingPiece("the fit has no code 4 lock point, so no code can be measured")
    wide = {int(code): value for code, value in fit.get("kpd_wide", {}).items()}
    if fit_bench.CHECK_CODE not in wide:
        raise MissingPiece("the fit has no wide-sweep Kpd of gm code %d to check the gain blocks"
                           " against" % fit_bench.CHECK_CODE)
    lead_wide = float(sweep["lead_lock_s"])

    measured = sorted(set(codes) | {fit_bench.CHECK_CODE})
    blocks = [(code, detector.V_OUT, lead_wide + (fit_bench.SHORT_LEADS_CODE1 if code == 1
                                                   else fit_bench.SHORT_LEADS))
              for code in measured]
    gains = detector.gain_blocks_following(corner, float(sweep["centre_delay_s"]), blocks,
                                           fit_bench.GAIN_SPAN, "loop_gain",
                                           max_step=fit_bench.GAIN_STEP)
    kpd, delays = {}, {}
    for result in gains:
        code = result["code"]
        if result["kpd_a_per_rad"] is None:
            raise MissingPiece("Kpd of gm code %d: %s" % (code, result["error"]))
        kpd[code] = result["kpd_a_per_rad"]
        delays[code] = float(fit["lock_delay_s"]) - (result["lead_lock_s"] - lead_wide)
    absent = [code for code in measured if code not in kpd]
    if absent:
        raise MissingPiece("no gain block gave Kpd of gm code %s" % ", ".join(map(str, absent)))

    fit["kpd"] = {code: kpd[code] for code in measured}
    fit["kpd_vout"] = {code: [[detector.V_OUT, kpd[code]]] for code in measured}
    fit["lock_delays"] = {code: delays[code] for code in codes}
    for key in [key for key in fit.get("missing", {}) if key.startswith("kpd")]:
        del fit["missing"][key]
    fit.setdefault("missing", {})["kpd_vout at other codes and outputs"] = (
        "not measured: the loop bench reads Kpd at the middle output only, of gm code 4 and"
        " of the codes the logic sets (%s)" % ", ".join(map(str, codes)))
    try:
        figures = fit_bench.kpd_figures(fit)
    except fit_bench.FitError as err:
        raise MissingPiece(str(err)) from None
    # main prints the Kpd of the codes the logic sets
    for name, value in figures.items():
        if name not in {"kpd_gm%d_ua_per_rad" % code for code in codes}:
            spice.emit(name, value)


def at_code(fit, code):
    """The fit as one gm code sees it: that code and its own lock delay."""
    delays = {int(c): d for c, d in fit.get("lock_delays", {}).items()}
    if code not in delays:
        raise MissingPiece("the fit has no lock delay for gm code %d" % code)
    return dict(fit, gm_code=code, lock_delay_s=delays[code])


# netlist and deck

def top_ports(path=ROOT / "loop/tether.sp"):
    """Ports of the tether subcircuit, continuation lines included."""
    words, inside = [], False
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt tether"):
            words, inside = stripped.split()[2:], True
        elif inside and stripped.startswith("+"):
            words += stripped[1:].split()
        elif inside:
            break
    if not words:
        raise MissingPiece("no .subckt tether in %s" % path)
    return words


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def control_levels(ports, band, gm_on, gm_code):
    """Logic level of every control pin of the top, by name."""
    if isinstance(gm_code, bool) or gm_code not in GM_CODES:
        raise ValueError("gm code %r is outside 1 to 7" % (gm_code,))
    levels = dict(DEFAULT_CONTROLS, gm_en=int(gm_on))
    levels.update({"band%d" % k: b for k, b in enumerate(bits(band, 5))})
    levels.update({"gm%d" % k: b for k, b in enumerate(bits(gm_code, 3))})
    levels.update({"n%d" % k: b for k, b in enumerate(bits(N_LOOP, 5))})
    controls = [p for p in ports if p not in OUTPUTS and p not in ("vdd", "vss", "ref")]
    unknown = [p for p in controls if p not in levels]
    if unknown:
        raise spice.SimError("no level for top pin %s" % ", ".join(unknown))
    return {p: levels[p] for p in controls}


RING_TEMPLATE = """* ring_b on the period model of band {band} fitted at {corner}, anchored on its own points, written by benches/whole_loop.py
.subckt ring_b vdd vss vctrl band0 band1 band2 band3 band4 run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
.param p0={p0:.10g} p1={p1:.10g} p2={p2:.10g} p3={p3:.10g} vref={vref:.6g} vmin={vmin:.6g} vmax={vmax:.6g}
.param q0={q0:.10g} q1={q1:.10g} vq={vq:.8g} wq={wq:.6g}
bu u vss v = min(max(v(vctrl,vss), vmin), vmax) - vref
bf f vss v = 1 / (p0 + v(u)*(p1 + v(u)*(p2 + v(u)*p3))
+ + (v(vctrl,vss) - vref - v(u))*(p1 + v(u)*(2*p2 + v(u)*3*p3))
+ + q0 + q1*min(max(v(vctrl,vss) - vq, -wq), wq))
cx x vss 1p
cy y vss 1p
bx vss x i = 1p*(-6.2832e9*v(f)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x))
by vss y i = 1p*(6.2832e9*v(f)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y))
b0 o0 vss v = v(vdd,vss)*0.5*(1 + tanh(3*v(x)))
b1 o1 vss v = v(vdd,vss)*0.5*(1 + tanh(3*(0.70711*v(x) + 0.70711*v(y))))
b2 o2 vss v = v(vdd,vss)*0.5*(1 + tanh(3*v(y)))
b3 o3 vss v = v(vdd,vss)*0.5*(1 + tanh(3*(-0.70711*v(x) + 0.70711*v(y))))
b4 o4 vss v = v(vdd,vss)*0.5*(1 - tanh(3*v(x)))
b5 o5 vss v = v(vdd,vss)*0.5*(1 - tanh(3*(0.70711*v(x) + 0.70711*v(y))))
b6 o6 vss v = v(vdd,vss)*0.5*(1 - tanh(3*v(y)))
b7 o7 vss v = v(vdd,vss)*0.5*(1 - tanh(3*(-0.70711*v(x) + 0.70711*v(y))))
r0 o0 ph0 300
r1 o1 ph1 300
r2 o2 ph2 300
r3 o3 ph3 300
r4 o4 ph4 300
r5 o5 ph5 300
r6 o6 ph6 300
r7 o7 ph7 300
.ends ring_b
"""


def ring_subckt(fit):
    """The behavioural ring in B sources, on the model's anchored period model of the 4.0 GHz band.

    It carries the period model and output stages of model/ring_b.sp, with the band put on
    its own measured points as model/behavioural.py puts it, so that the stand-in and the
    model run the same ring. The Verilog-A ring itself ran more than four times slower in
    this Gear deck with the kit flip-flops, so the settling run uses this form. The frequency
    node f is in GHz.
    """
    tuning = load_module("tuning", ROOT / "model/tuning.py")
    model = load_module("behavioural", ROOT / "model/behavioural.py")
    band = fit["band_4g"]
    try:
        anchored, anchor = model.anchored_tuning(fit)
        c = tuning._coefficients(anchored)
    except (model.ModelError, tuning.TuningError) as err:
        raise MissingPiece("fit tuning: %s" % err) from None
    if anchor is None or c["anchor"] is None or c["anchor"]["band"] != band:
        raise MissingPiece("the fit holds no measured points of band %d at vctrl_4g, so the"
                           " stand-in ring cannot be anchored as the model's is" % band)
    code = c["code"][band]
    p = [(a + b * code) * 1e9 for a, b in zip(c["a"], c["b"])]
    return RING_TEMPLATE.format(band=band, corner=fit.get("corner", ""),
                                p0=p[0], p1=p[1], p2=p[2], p3=p[3],
                                vref=c["vref"], vmin=c["vmin"], vmax=c["vmax"],
                                q0=c["anchor"]["p0"] * 1e9, q1=c["anchor"]["p1"] * 1e9,
                                vq=c["anchor"]["vctrl"], wq=c["anchor"]["w"])


def stand_in_library(corner, stand_ins, fit):
    """Behavioural stand-ins for the run: the fitted ring, and the others from loop/behavioural.sp."""
    if not stand_ins:
        return ""
    blocks, keep = [], True
    for line in (ROOT / "loop/behavioural.sp").read_text().splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "ring_b"]:
            keep = False
        if keep:
            blocks.append(line)
        if words[:1] == [".ends"] and not keep:
            keep = True
    if "ring" in stand_ins:
        if "tuning" not in fit:
            raise MissingPiece("the fit has no tuning for the behavioural ring")
        blocks.append(ring_subckt(fit))
    library = corner.folder / "stand_ins.sp"
    library.write_text("\n".join(blocks) + "\n")
    return ".include %s" % library


def top_netlist(corner, stand_ins):
    """The SPICE top with any behavioural stand-ins swapped in by name."""
    out = []
    for line in (ROOT / "loop/tether.sp").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in stand_ins:
            words[-1] += "_b"
            line = " ".join(words)
        out.append(line)
    name = "tether_top_%s.sp" % "_".join(sorted(stand_ins)) if stand_ins else "tether_top.sp"
    path = corner.folder / name
    path.write_text("\n".join(out) + "\n")
    return path


def reference_pwl(edges, vdd, t_stop, t_ref=T_REF):
    """Reference source: low until the first edge, then high for half a period after each rising edge."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t - EDGE / 2, 0.0), (t + EDGE / 2, vdd),
                   (t + t_ref / 2 - EDGE / 2, vdd), (t + t_ref / 2 + EDGE / 2, 0.0)]
    points = [p for p in points if p[0] < t_stop]
    return " ".join("%.7e %.4g" % p for p in points)


def ref_edges_for(t_first, count, step_at=None, step=0.0, t_ref=T_REF):
    """count reference edges a period apart from t_first; from index step_at on, step s earlier."""
    edges = t_first + t_ref * np.arange(count)
    if step_at is not None:
        edges[step_at:] -= step
    return edges


def deck(corner, top, setup, name, max_step):
    """One transient of the whole loop.

    The whole loop has no operating point that ngspice finds reliably (the bias core and the
    latched ring stages), so every run starts with uic from the supply and the filter at their
    initial levels and every other node at zero. The supply starts at its level rather than
    ramping, because a ramp couples through the ring header's gate into vctrl.
    """
    ports = top_ports()
    levels = control_levels(ports, setup["band"], setup["gm_on"], setup["gm_code"])
    releases = setup.get("releases", {})
    unknown = sorted((set(setup.get("controls", {})) | set(releases)) - set(levels))
    if unknown:
        raise spice.SimError("no top pin %s to set" % ", ".join(unknown))
    levels.update(setup.get("controls", {}))

    # high pins follow the supply; a released pin rises from low at its time
    sources = "\n".join(
        "v%s %s 0 pwl(0 0 %.7e 0 %.7e %.4g)" % (pin, pin, releases[pin] - EDGE / 2,
                                                releases[pin] + EDGE / 2, corner.vdd)
        if pin in releases else "v%s %s %s" % (pin, pin, "vdd 0" if value else "0 0")
        for pin, value in levels.items())
    stand_ins = setup["stand_ins"]
    behavioural = setup.get("library", "")
    state = setup.get("ring_state")
    if "ring" in stand_ins:
        kick = "v(xtop.xring.x)=1 v(xtop.xring.y)=0"
    elif state:
        kick = " ".join("v(%s)=%.6f" % item for item in state.items())
    else:
        # the band bank starts as the ring bench's tuning decks start it: the nodes that the
        # deck's band holds at their level, and the ones it switches at vss
        kick = "v(xtop.ph0)=0 v(xtop.ph4)={vdd} v(xtop.ph2)={vdd} v(xtop.ph6)=0"
        kick += "".join(" v(%s)=%s" % (node, "{%g*vdd}" % ring.BANK_SHARE if held else "0")
                        for node, held in ring.bank_levels("xtop.xring", 1, setup["band"]).items())
    vctrl = setup["vctrl"]
    levels_ic = {node: vctrl for node in ["xtop.vctrl", "xtop.vtune", "xtop.iin"] + FILTER_NODES}
    for node, offset in setup.get("ic_offsets", {}).items():
        levels_ic[node] += offset
    filter_ic = " ".join("v(%s)=%.6f" % item for item in sorted(levels_ic.items()))
    vectors = ("v(ref) v(xtop.ph0) v(xtop.ph4) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb) v(xtop.vctrl) "
               "i(vsupply) v(quad) v(lead) v(div)")
    vectors += " v(xtop.xfilter.c2) v(xtop.xfilter.c1) v(xtop.iin) v(xtop.vtune)"
    vectors += "".join(" v(%s)" % node for node in setup.get("state_nodes", ()))
    t_stop = setup["t_stop"]
    # the reference runs through 100 ohm into 20 fF of routing; without the capacitor the
    # node is so stiff that the integration rings on it
    return f"""
.include {top}
.include {ROOT / 'loop/clock_tree_load.sp'}
{behavioural}
.options method=gear klu
vsupply vdd 0 {{vdd}}
vrefsrc refsrc 0 pwl({reference_pwl(setup['ref_edges'], corner.vdd, t_stop, setup.get('t_ref', T_REF))})
rref refsrc ref 100
cref ref 0 20f
{sources}
xtop {' '.join('0' if p == 'vss' else p for p in ports)} tether
xload_i ck_i 0 clock_tree_load
xload_ib ck_ib 0 clock_tree_load
xload_q ck_q 0 clock_tree_load
xload_qb ck_qb 0 clock_tree_load
.ic {kick}
.ic {filter_ic}
.save {vectors}
.tran 1p {t_stop:.6g} 0 {max_step:.3g} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata {name}.dat {vectors}
.endc
"""


def simulate(corner, top, setup, name, steps=MAX_STEPS):
    """One run, retried with the next shorter step if it stops on a timestep error."""
    started = spice.cpu_seconds()
    for max_step in steps:
        try:
            spice.run(corner, name, deck(corner, top, setup, name, max_step))
            break
        except spice.SimError as err:
            if "timestep too small" not in str(err).lower() or max_step == steps[-1]:
                raise
            print("%s: timestep too small at a %.0f ps step, rerun at %.0f ps"
                  % (name, max_step * 1e12, steps[-1] * 1e12), file=sys.stderr)
    wave = spice.read_wrdata(corner.folder / (name + ".dat"))
    wave["max_step"] = max_step
    wave["cpu_s"] = spice.cpu_seconds() - started
    diff = wave["v(xtop.ph0)"] - wave["v(xtop.ph4)"]
    wave["ring_edges"] = measure.crossings(wave["time"], diff, 0.0, "rise")
    if setup.get("state_nodes"):
        wave["ring_state"] = ring_snapshot(wave, setup["state_nodes"])
    print("%s: %.0f ns at %.0f ps, %.0f s of CPU" % (name, wave["time"][-1] * 1e9, max_step * 1e12,
                                                   wave["cpu_s"]), file=sys.stderr, flush=True)
    return wave


def state_nodes(corner, band):
    """Nodes of the transistor ring and its dummy loads whose state a run hands to the next."""
    nodes = list(ring.running_snapshot("xtop.xring", 0.0, 0.0, band))
    nodes += ["xtop.ph%d" % k for k in range(8)]
    nodes += ["xtop.xringload.%s" % net for net in inner_nets(corner.netlist.read_text(), "ringload")]
    return nodes


def inner_nets(text, name):
    """Nets of subcircuit name that are neither its ports nor ground, from its device lines."""
    ports, nets, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = {w.lower() for w in words[2:]}, True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() in "nmrc":
            count = 4 if words[0][0].lower() in "nm" else 2
            nets += [w for w in words[1:1 + count] if w.lower() not in ports | {"0", "gnd"}
                     and w not in nets]
    if ports is None:
        raise MissingPiece("the netlist holds no subcircuit %s" % name)
    return nets


def ring_snapshot(wave, nodes):
    """Every node's level at the last rising ring edge SNAPSHOT_BEFORE or more before the end.

    None where the run holds no such edge after RING_SETTLE / 2.
    """
    edges = wave["ring_edges"]
    edges = edges[(edges <= wave["time"][-1] - SNAPSHOT_BEFORE) & (edges >= RING_SETTLE / 2)]
    if not edges.size:
        return None
    missing = [node for node in nodes if "v(%s)" % node not in wave]
    if missing:
        raise spice.SimError("the run recorded no %s" % ", ".join(missing[:3]))
    return {node: float(np.interp(edges[-1], wave["time"], wave["v(%s)" % node])) for node in nodes}


# calibration

def ring_frequency(wave, t0, t1):
    edges = wave["ring_edges"]
    return measure.frequency(edges[(edges >= t0) & (edges <= t1)])


def aligned_first_edge(wave, f_expected, d_lock, offset):
    """A reference edge time after RING_SETTLE that puts the ring offset late against lock.

    The ring edges of an earlier run at a nearby frequency are stretched to f_expected about
    the start of the run, which is close enough to place the next run's kick phase.
    """
    edges = wave["ring_edges"]
    edges = edges[edges < RING_SETTLE]
    if edges.size < 4:
        raise spice.SimError("ring did not start before %.0f ns" % (RING_SETTLE * 1e9))
    f_seen = measure.frequency(edges[-4:])
    last = edges[-1] * f_seen / f_expected
    cycles = np.ceil((RING_SETTLE + d_lock + offset - last) * f_expected)
    return last + cycles / f_expected - d_lock - offset


def offset_step(tried):
    """Change of the start offsets that cancels the last kick, from (offset, kick) tries.

    The kick falls by less than the offset moves it, so after two tries the step follows
    their secant, with the gain held to at least 0.3.
    """
    gain = 1.0
    if len(tried) >= 2 and tried[-1][1] != tried[-2][1] and tried[-1][0] != tried[-2][0]:
        gain = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
    return -tried[-1][1] / max(gain, 0.3)


def calibrate(corner, top, setup, fit, tol, label, start=None):
    """vctrl for 4.0 GHz with the reference running and the filter closed, by secant steps.

    The run is the closed run with the gm disabled, so the filter starts up exactly as it
    will in the closed run and only the gm's charge is missing. Each run places the reference
    at the lock point that the previous run predicts, so the sampler's kick into the ring
    lands where it will in the closed run.

    Gear moves the ring's frequency with the maximum step, so the secant only joins runs made
    at the same step and starts again from a run that fell back to the shorter step, and the
    closed run must use the step of the accepted run. start is coarse_start's result, or
    continues an earlier calibration (its vctrl, offsets and steps).
    """
    v = fit["vctrl_4g"] if start is None else start["vctrl"]
    steps = MAX_STEPS if start is None else start["steps"]
    points, runs = [], []
    t_first = RING_SETTLE if start is None else start["t_first"]
    offsets = {"xtop.vctrl": 0.0, "xtop.vtune": 0.0}
    if start is not None:
        offsets.update(start["ic_offsets"])
    kicks = []
    slope = fit["kvco_4g"]
    series = None
    state = None if start is None else start.get("ring_state")
    for step in range(CAL_RUNS):
        if not 0.05 < v < 0.65:
            raise spice.SimError("%s: no vctrl near %.3f V gives 4.0 GHz in band %d"
                                 % (label, fit["vctrl_4g"], setup["band"]))
        edges = ref_edges_for(t_first, CAL_CYCLES + 1)
        run = dict(setup, vctrl=v, gm_on=False, ref_edges=edges, t_stop=edges[-1] + T_RING,
                   ic_offsets=dict(offsets), ring_state=state)
        again = start is not None and "wave" in start
        name = "%s_recal%d" % (label, step) if again else "%s_cal%d" % (label, step)
        wave = simulate(corner, top, run, name, steps)
        f = ring_frequency(wave, edges[0], edges[CAL_CYCLES])
        if points and wave["max_step"] != points[-1][2]:
            points, kicks = [], []
        # the start offsets move the frequency as well, so the secant joins only runs made
        # from the same offsets at the same step
        if series != (wave["max_step"], offsets["xtop.vtune"]):
            points = []
        series = (wave["max_step"], offsets["xtop.vtune"])
        points.append((v, f, wave["max_step"]))
        runs.append(wave)
        error = f / F_TARGET - 1
        kick = np.interp(KICK_TIME, wave["time"], wave["v(xtop.vtune)"]) - v
        print("%s calibration %d: vctrl %.6f V, %.1f ppm, start kick %.2f mV"
              % (label, step, v, error * 1e6, kick * 1e3), file=sys.stderr, flush=True)
        if abs(error) < tol and abs(kick) < KICK_TOL:
            steps = tuple(step for step in steps if step <= wave["max_step"])
            return {"vctrl": v, "freq": f, "error_ppm": error * 1e6, "points": points,
                    "wave": wave, "t_first": t_first, "ic_offsets": offsets, "steps": steps,
                    "ring_state": state, "cpu_s": sum(w["cpu_s"] for w in runs),
                    "runs": len(runs)}
        # The offsets move only while the kick is outside its tolerance. At ss kicks of 0.3
        # to 0.8 mV, all within it, moved them run after run and the ring by tens of ppm each
        # time, which the secant read as a Kvco of the wrong sign.
        if abs(kick) >= KICK_TOL:
            # the jump grows as vctrl starts lower, so the offset follows a secant as well
            kicks.append((offsets["xtop.vtune"], kick))
            shift = offset_step(kicks)
            for node in offsets:
                offsets[node] += shift
        # a run from other offsets or at the other step keeps the last slope found
        if len(points) >= 2 and points[-1][1] != points[-2][1] and points[-1][0] != points[-2][0]:
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            if (f1 - f0) / (v1 - v0) * fit["kvco_4g"] > 0:
                slope = (f1 - f0) / (v1 - v0)
        v = v + (F_TARGET - f) / slope
        t_first = aligned_first_edge(wave, F_TARGET, fit["lock_delay_s"], 0.0)
        state = wave.get("ring_state") or state
    raise spice.SimError("%s: ring stayed %.1f ppm from 4.0 GHz after %d calibration runs"
                         % (label, points[-1][1] / F_TARGET * 1e6 - 1e6, len(points)))


# a start near 4.0 GHz for the calibration

# The header's start kick is over within KICK_TIME, so runs of KICK_PROBE_STOP find the
# offsets that cancel it for a few seconds each, where calibrate would spend a 14 ns run a
# step. Runs of COARSE_STOP without the reference then bring vctrl within COARSE_TOL for a
# third of a calibration run's CPU each. The reference's kicks and a fall-back to the shorter
# step move the frequency by up to 150 ppm against a coarse run, so COARSE_TOL is a third of
# the check's tolerance.
KICK_PROBE_STOP = 0.3e-9
KICK_PROBES = 6
COARSE_STOP = 5e-9
COARSE_FROM = 2e-9
COARSE_TOL = 3e-4
COARSE_RUNS = 3
REST_STOP = 15e-9


def kick_offsets(corner, top, setup, vctrl, label, start=0.0, state=None):
    """Start offsets of the filter that cancel the ring header's start kick on vtune.

    start is the offset to try first, and state the ring's start (ring_snapshot's result).
    """
    offsets = {"xtop.vctrl": start, "xtop.vtune": start}
    tried = []
    for probe in range(KICK_PROBES):
        run = dict(setup, vctrl=vctrl, gm_on=False, ref_edges=np.array([1e-9]),
                   t_stop=KICK_PROBE_STOP, ic_offsets=dict(offsets), ring_state=state)
        wave = simulate(corner, top, run, "%s_kick%d" % (label, probe))
        kick = float(np.interp(KICK_TIME, wave["time"], wave["v(xtop.vtune)"])) - vctrl
        print("%s kick probe %d: offset %.2f mV, kick %.2f mV"
              % (label, probe, offsets["xtop.vtune"] * 1e3, kick * 1e3), file=sys.stderr, flush=True)
        if abs(kick) < KICK_TOL:
            return offsets
        tried.append((offsets["xtop.vtune"], kick))
        shift = offset_step(tried)
        for node in offsets:
            offsets[node] += shift
    raise spice.SimError("%s: start kick still %.2f mV after %d probes"
                         % (label, kick * 1e3, KICK_PROBES))


def coarse_start(corner, top, setup, point, label):
    """vctrl near 4.0 GHz in the closed deck, and the offsets that cancel its start kick.

    point holds vctrl_4g, kvco_4g and band_4g. The tuning fit's vctrl runs the closed deck a
    few thousand ppm off (Gear, and the loads of the real blocks), which costs calibrate two
    or three 14 ns runs to walk off. The result is calibrate's start.
    """
    started = spice.cpu_seconds()
    v, slope, points = point["vctrl_4g"], point["kvco_4g"], []
    offsets, state = {"xtop.vtune": 0.0}, None
    for step in range(COARSE_RUNS):
        offsets = kick_offsets(corner, top, setup, v, label, offsets["xtop.vtune"], state)
        # a transistor ring's first run lasts until it has settled from rest
        stop = REST_STOP if setup.get("state_nodes") and state is None else COARSE_STOP
        run = dict(setup, vctrl=v, gm_on=False, ref_edges=np.array([2 * stop]),
                   t_stop=stop, ic_offsets=offsets, ring_state=state)
        wave = simulate(corner, top, run, "%s_coarse%d" % (label, step))
        state = wave.get("ring_state") or state
        f = ring_frequency(wave, stop - COARSE_STOP + COARSE_FROM, stop)
        error = f / F_TARGET - 1
        print("%s coarse %d: vctrl %.6f V, %.0f ppm" % (label, step, v, error * 1e6),
              file=sys.stderr, flush=True)
        points.append((v, f))
        if abs(error) < COARSE_TOL:
            break
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            slope = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        v += (F_TARGET - f) / slope
        if not 0.05 < v < 0.65:
            raise spice.SimError("%s: no vctrl near %.3f V gives 4.0 GHz in band %d"
                                 % (label, point["vctrl_4g"], point["band_4g"]))
    # the calibration starts from the last run's state, whose kick may differ
    offsets = kick_offsets(corner, top, setup, v, label, offsets["xtop.vtune"], state)
    return {"vctrl": v, "steps": MAX_STEPS, "t_first": RING_SETTLE, "ic_offsets": offsets,
            "ring_state": state, "cpu_s": spice.cpu_seconds() - started}


# runs

def zero_run(corner, top, setup, cal, fit, label, shift=0.0):
    """The lock delay of fit's gm code in this deck, from the charge per cycle into the filter.

    The run starts from the calibration with the gm on and holds the ring at each of
    ZERO_LEVELS about the fit's lock delay plus shift in turn. shift is where an earlier run on
    the same transistor detector found its zero against its own fit, so that a later code or
    deck sweeps about it and its zero falls between the levels. The measured offset at the second edge of
    each level and the charge of the cycle that follows give the zero (zero_from_steps), where
    the loop holds lock. A run that fell back to the shorter step returns at once with its step,
    and the caller calibrates at that step and tries again.
    """
    centre = fit["lock_delay_s"] + measure._scalar("shift", shift)
    t_ref = N_LOOP / cal["freq"]
    levels = np.repeat(ZERO_LEVELS, ZERO_HOLD)
    caps = fit_module().filter_values(corner.netlist.read_text(), corner.params)
    cpu, found = 0.0, None
    for sweep in range(ZERO_SWEEPS):
        t_first = aligned_first_edge(cal["wave"], cal["freq"], centre, 0.0)
        # an edge earlier by a level leaves the ring late by it; the last edge closes the cycle
        edges = t_first + t_ref * np.arange(levels.size + 1) - np.append(levels, levels[-1])
        run = dict(setup, gm_code=fit["gm_code"], vctrl=cal["vctrl"], gm_on=True, ref_edges=edges,
                   t_ref=t_ref, t_stop=edges[-1] + T_RING, ic_offsets=cal["ic_offsets"],
                   ring_state=cal.get("ring_state"), state_nodes=())
        name = "%s_zero_gm%d_%d" % (label, fit["gm_code"], sweep)
        wave = simulate(corner, top, run, name, cal["steps"])
        cpu += wave["cpu_s"]
        if wave["max_step"] != cal["steps"][0]:
            return {"max_step": wave["max_step"], "cpu_s": cpu}
        ref_edges = measured_ref_edges(corner.vdd, wave, edges)
        offsets = measure.phase_offsets(ref_edges, wave["ring_edges"], T_RING) - centre
        charges = cycle_charges(wave, ref_edges, caps)
        read = slice(ZERO_HOLD - 1, levels.size, ZERO_HOLD)
        found = zero_from_steps(offsets[read], charges[read], fit["kvco_4g"])
        print("%s: charge zero %+.2f ps from %.2f ps, %.1f aC per ps there, %+.2f ps on a line"
              " %.2f ps rms off it" % (name, found["zero_s"] * 1e12, centre * 1e12,
                                       found["slope_per_s"] * 1e6, found["line_zero_s"] * 1e12,
                                       found["residual_s"] * 1e12), file=sys.stderr, flush=True)
        centre += found["zero_s"]
        if abs(found["zero_s"]) <= ZERO_SPAN:
            return {"lock_delay_s": centre, "slope_c_per_s": found["slope_per_s"],
                    "residual_s": found["residual_s"], "sweeps": sweep + 1, "cpu_s": cpu,
                    "max_step": wave["max_step"]}
    raise measure.MeasureError("%s: the charge zero still lay %.1f ps beyond the swept levels"
                               " after %d sweeps" % (label, found["zero_s"] * 1e12, ZERO_SWEEPS))


def zero_calibrated(corner, top, setup, cal, fit, label, shift=0.0):
    """zero_run, calibrated again at the shorter step if the run fell back to it."""
    zero = zero_run(corner, top, setup, cal, fit, label, shift)
    runs, cpu = 0, zero["cpu_s"]
    if "lock_delay_s" not in zero:
        cal = calibrate(corner, top, setup, fit, CAL_TOL, label, dict(cal, steps=(zero["max_step"],)))
        zero = zero_run(corner, top, setup, cal, fit, label, shift)
        runs, cpu = cal["runs"], cpu + cal["cpu_s"] + zero["cpu_s"]
        if "lock_delay_s" not in zero:
            raise spice.SimError("%s: the lock-point run fell back to a %.0f ps step after its"
                                 " calibration there" % (label, zero["max_step"] * 1e12))
    return cal, dict(zero, cpu_s=cpu, cal_runs=runs)


def run_from_zero(corner, top, setup, cal, fit, label, run, shift=0.0):
    """The lock point, swept about the fit's lock delay plus shift, then run(cal, lock_delay)
    from it, once more at the shorter step if the run fell back to it. Returns the
    calibration, the lock point, the run's placed edges and wave, and the CPU and calibration
    runs that this took."""
    cal, zero = zero_calibrated(corner, top, setup, cal, fit, label, shift)
    edges, wave = run(cal, zero["lock_delay_s"])
    cpu, runs = zero["cpu_s"] + wave["cpu_s"], zero["cal_runs"]
    if wave["max_step"] != cal["steps"][0]:
        cal = calibrate(corner, top, setup, fit, CAL_TOL, label, dict(cal, steps=(wave["max_step"],)))
        cpu, runs = cpu + cal["cpu_s"], runs + cal["runs"]
        shift = zero["lock_delay_s"] - fit["lock_delay_s"]
        cal, zero = zero_calibrated(corner, top, setup, cal, fit, label, shift)
        edges, wave = run(cal, zero["lock_delay_s"])
        cpu, runs = cpu + zero["cpu_s"] + wave["cpu_s"], runs + zero["cal_runs"]
    return cal, zero, edges, wave, cpu, runs


def post_cycles_for(model_settle_s):
    """Cycles to run after the step, from the model's settling time (None: POST_CYCLES)."""
    if model_settle_s is None:
        return POST_CYCLES
    cycles = int(np.ceil(MODEL_SLACK * model_settle_s / T_REF - 1e-9)) + LOCK_WINDOW + POST_MARGIN
    return POST_CYCLES if cycles <= POST_CYCLES else POST_CYCLES_LONG


def settling_runs(corner, stand_ins, fits, label, model_settle=None):
    """Calibrate, find each code's lock point, step the reference 15 ps early from it, and run
    until lock has held.

    fits holds one fit for each gm code to run, as at_code gives it. The calibration runs
    with the gm off, so one serves every code, and only a run that falls back to the shorter
    step calibrates again. model_settle maps a code to the model's settling time, which sets
    how long the run goes on after the step.
    """
    model_settle = model_settle or {}
    first = fits[0]
    library = stand_in_library(corner, stand_ins, first)
    setup = {"band": first["band_4g"], "gm_code": first["gm_code"], "stand_ins": stand_ins,
             "library": library}
    top = top_netlist(corner, stand_ins)
    start = coarse_start(corner, top, setup, first, label)
    cal = calibrate(corner, top, setup, first, CAL_TOL, label, start)
    shared_cpu = start["cpu_s"] + cal["cpu_s"]
    shared_runs = cal["runs"]

    def step_run(cal, delay, code, name, post):
        t_first = aligned_first_edge(cal["wave"], cal["freq"], delay, 0.0)
        edges = ref_edges_for(t_first, PRE_CYCLES + post, PRE_CYCLES, PHASE_STEP)
        run = dict(setup, gm_code=code, vctrl=cal["vctrl"], gm_on=True,
                   ref_edges=edges, t_stop=edges[-1] + T_RING, ic_offsets=cal["ic_offsets"])
        return edges, simulate(corner, top, run, name, cal["steps"])

    results, shift = {}, 0.0
    for fit in fits:
        code = fit["gm_code"]
        name = "%s_step_gm%d" % (label, code)
        post = post_cycles_for(model_settle.get(code))
        cal, zero, edges, wave, cpu, runs = run_from_zero(
            corner, top, setup, cal, fit, label,
            lambda cal, delay: step_run(cal, delay, code, name, post), shift)
        # the next code sweeps about this code's zero, taken against its own fit
        shift = zero["lock_delay_s"] - fit["lock_delay_s"]
        result = analyse_step(corner.vdd, wave, edges, PRE_CYCLES, zero["lock_delay_s"])
        if not result["locked"] and post < POST_CYCLES_LONG:
            print("%s: no lock %d cycles after the step, run again for %d"
                  % (name, post, POST_CYCLES_LONG), file=sys.stderr)
            post = POST_CYCLES_LONG
            edges, wave = step_run(cal, zero["lock_delay_s"], code, name + "_long", post)
            cpu += wave["cpu_s"]
            result = analyse_step(corner.vdd, wave, edges, PRE_CYCLES, zero["lock_delay_s"])
        result.update({"start_freq_error_ppm": cal["error_ppm"], "vctrl_v": cal["vctrl"],
                       "cal_runs": shared_runs + runs, "cpu_s": cpu, "post_cycles": post,
                       "max_step_ps": wave["max_step"] * 1e12,
                       "zero_delay_ps": zero["lock_delay_s"] * 1e12,
                       "zero_shift_ps": (zero["lock_delay_s"] - fit["lock_delay_s"]) * 1e12,
                       "zero_slope_ac_per_ps": zero["slope_c_per_s"] * 1e6,
                       "zero_sweeps": zero["sweeps"]})
        results[code] = result
    return results, shared_cpu


def check_run(corner, fit, shift=0.0):
    """Ten reference cycles on transistors after a CHECK_OFFSET step from the lock they hold.

    The ring is calibrated to within CAL_TOL of 4.0 GHz under the closed run's conditions, as
    the settling run is, and the reference then runs at the calibrated ring frequency over N.
    The run starts at the charge zero that the transistor ring gives the sampler in this deck
    and holds it for CHECK_PRE cycles before the step. Its lock point is swept about the
    fit's lock delay plus shift, the zero that the settling run found at the same code on the
    same transistor detector.
    """
    setup = {"band": fit["band_4g"], "gm_code": fit["gm_code"], "stand_ins": [],
             "state_nodes": state_nodes(corner, fit["band_4g"])}
    top = top_netlist(corner, [])
    start = coarse_start(corner, top, setup, fit, "check")
    cal = calibrate(corner, top, setup, fit, CAL_TOL, "check", start)

    def ten_cycles(cal, delay):
        t_ref = N_LOOP / cal["freq"]
        t_first = aligned_first_edge(cal["wave"], cal["freq"], delay, 0.0)
        edges = ref_edges_for(t_first, CHECK_PRE + CHECK_CYCLES + 1, CHECK_PRE, CHECK_OFFSET, t_ref)
        run = dict(setup, vctrl=cal["vctrl"], gm_on=True, ref_edges=edges, t_ref=t_ref,
                   t_stop=edges[-1] + T_RING, ic_offsets=cal["ic_offsets"],
                   ring_state=cal.get("ring_state"), state_nodes=())
        return edges, simulate(corner, top, run, "check", cal["steps"])

    cpu, runs = start["cpu_s"] + cal["cpu_s"], cal["runs"]
    cal, zero, edges, wave, more_cpu, more_runs = run_from_zero(
        corner, top, setup, cal, fit, "check", ten_cycles, shift)
    cpu, runs = cpu + more_cpu, runs + more_runs
    result = analyse_check(corner.vdd, wave, edges, fit["kvco_4g"], zero["lock_delay_s"], CHECK_PRE)
    result.update({"freq_error_ppm": cal["error_ppm"], "vctrl_v": cal["vctrl"],
                   "cal_runs": runs, "cpu_s": cpu,
                   "zero_delay_ps": zero["lock_delay_s"] * 1e12,
                   "zero_shift_ps": (zero["lock_delay_s"] - fit["lock_delay_s"]) * 1e12,
                   "zero_slope_ac_per_ps": zero["slope_c_per_s"] * 1e6})
    return result, cal


def helper_run(corner, fit, cal):
    """The helper alone on transistors, pulling a ring HELPER_SLOW slow towards 4.0 GHz.

    cal is the check's calibration: its vctrl, start offsets, ring state and step. Every block
    is on transistors, the gm is off and cp_en is high.
    """
    setup = {"band": fit["band_4g"], "gm_code": fit["gm_code"], "stand_ins": [],
             "controls": {"cp_en": 1}}
    top = top_netlist(corner, [])
    edges = ref_edges_for(HELPER_FIRST, HELPER_CYCLES + 2)
    release = edges[1] - HELPER_LEAD
    vctrl = cal["vctrl"] - HELPER_SLOW * F_TARGET / fit["kvco_4g"]
    run = dict(setup, vctrl=vctrl, gm_on=False, ref_edges=edges, t_stop=edges[-1] + T_RING,
               ic_offsets=cal["ic_offsets"], ring_state=cal.get("ring_state"),
               releases={"rstb": release})
    steps = tuple(cal["steps"]) + ((HELPER_LAST_STEP,) if min(cal["steps"]) > HELPER_LAST_STEP else ())
    wave = simulate(corner, top, run, "helper", steps)
    ref_edges = measured_ref_edges(corner.vdd, wave, edges)
    found = helper_pull(wave["ring_edges"], ref_edges, release, F_TARGET, HELPER_FROM)
    slow = -found["start_error_ppm"] * 1e-6
    if not HELPER_SLOW_RANGE[0] <= slow <= HELPER_SLOW_RANGE[1]:
        raise spice.SimError("the helper run's ring started %.0f ppm from 4.0 GHz, not %.1f %% slow"
                             % (found["start_error_ppm"], HELPER_SLOW * 100))
    divs = measure.crossings(wave["time"], wave["v(div)"], corner.vdd / 2, "rise")
    divs = divs[divs > release]
    if divs.size == 0:
        raise measure.MeasureError("no div edge after the release of rstb")
    t = wave["time"]
    c1 = wave["v(xtop.xfilter.c1)"]
    found.update({"vctrl_v": vctrl, "first_div_late_ps": (divs[0] - ref_edges[1]) * 1e12,
                  "c1_move_mv": (c1[-1] - float(np.interp(release, t, c1))) * 1e3,
                  "div_edges": int(divs.size), "cpu_s": wave["cpu_s"],
                  "max_step_ps": wave["max_step"] * 1e12})
    return found


# analysis

def helper_pull(ring_edges, ref_edges, release, f_target, start_from):
    """How far the ring moved towards f_target from the first to the last reference cycle after the release.

    Each cycle's error is the ring's frequency over one reference cycle from ref_edges[1] on,
    against f_target. The pull is the fall of the error's size from the first cycle to the
    last, in ppm of f_target; positive is towards it. The first cycle, not the time before
    the release, is the start, because the divider's own start moves the ring by up to
    1400 ppm (tt). The error from start_from to the release is returned as well.
    """
    ring_edges = measure._increasing("ring edges", measure._vector("ring edges", ring_edges, 3))
    ref_edges = measure._increasing("reference edges", measure._vector("reference edges", ref_edges, 4))
    if not start_from < release <= ref_edges[1]:
        raise measure.MeasureError("the release at %.4g s does not lie between %.4g s and the"
                                   " second reference edge" % (release, start_from))
    before = ring_edges[(ring_edges >= start_from) & (ring_edges <= release)]
    if before.size < 3:
        raise measure.MeasureError("%d ring edges before the release" % before.size)
    errors = []
    for t0, t1 in zip(ref_edges[1:-1], ref_edges[2:]):
        inside = ring_edges[(ring_edges >= t0) & (ring_edges <= t1)]
        if inside.size < 3:
            raise measure.MeasureError("%d ring edges in the reference cycle from %.4g s"
                                       % (inside.size, t0))
        errors.append(measure.frequency(inside) / f_target - 1)
    return {"release_error_ppm": (measure.frequency(before) / f_target - 1) * 1e6,
            "start_error_ppm": errors[0] * 1e6, "end_error_ppm": errors[-1] * 1e6,
            "pull_ppm": (abs(errors[0]) - abs(errors[-1])) * 1e6,
            "cycle_error_ppm": [e * 1e6 for e in errors]}


def measured_ref_edges(vdd, wave, placed):
    """Reference edges as simulated, one for each placed edge."""
    found = measure.crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    found = found[found >= placed[0] - T_REF / 4]
    if found.size < placed.size or np.max(np.abs(found[:placed.size] - placed)) > 20e-12:
        raise measure.MeasureError("simulated reference edges do not follow the placed ones")
    return found[:placed.size]


def power_and_quadrature(vdd, wave, t0, t1):
    t = wave["time"]
    power = measure.average_power(t, -wave["i(vsupply)"], np.full_like(t, vdd), t0, t1)
    clocks = [measure.crossings(t, wave[name], vdd / 2, "rise")
              for name in ("v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)")]
    clocks = [edges[(edges >= t0) & (edges <= t1)] for edges in clocks]
    quad = wave["v(quad)"][(t >= t0) & (t <= t1)]
    return {"power_mw": power * 1e3, "quad_error_deg": measure.quad_error_deg(*clocks),
            "quad_steady": int(np.ptp(quad) < vdd / 2)}


def pulse_steps(t, c2, ref_edges, period=T_RING):
    """C2's step across each detector pulse, less the slope it had just before.

    The step is read over one ring period from PULSE_BEFORE ahead of each reference edge, and
    the period before it is taken off, so that the ring's ripple and the filter's slow
    relaxation from its start leave no trace.
    """
    t, c2 = measure._waveform(t, c2, "c2")
    ref_edges = measure._vector("ref_edges", ref_edges, 1)
    start = ref_edges - PULSE_BEFORE
    if start[0] - period < t[0] or start[-1] + period > t[-1]:
        raise measure.MeasureError("C2 is not recorded a ring period either side of every pulse")
    v0, v1, before = (np.interp(start + shift, t, c2) for shift in (0.0, period, -period))
    return (v1 - v0) - (v0 - before)


FILTER_CHARGE_NODES = {"c1": "v(xtop.xfilter.c1)", "c2": "v(xtop.xfilter.c2)",
                       "c3": "v(xtop.vctrl)"}


def cycle_charges(wave, ref_edges, caps):
    """Charge that enters the filter in each reference cycle, from PULSE_BEFORE ahead of one
    edge to PULSE_BEFORE ahead of the next.

    The sum of C1, C2 and C3 times their voltages moves only with current from outside the
    filter, so the charge moving from C2 into C1 after each pulse leaves no trace. The lock
    point is where this charge vanishes: the gm's pulse, whatever it draws between pulses, and
    the leakage of the switches and the ring header on the filter.
    """
    ref_edges = measure._vector("ref_edges", ref_edges, 2)
    times = ref_edges - PULSE_BEFORE
    t = wave["time"]
    if times[0] < t[0] or times[-1] > t[-1]:
        raise measure.MeasureError("the filter is not recorded over every cycle")
    charge = 0.0
    for name, vector in FILTER_CHARGE_NODES.items():
        t, v = measure._waveform(t, wave[vector], vector)
        charge = charge + measure._scalar(name, caps[name], positive=True) * np.interp(times, t, v)
    return np.diff(charge)


def zero_from_steps(offsets, steps, kvco):
    """Offset at which the charge per cycle is zero, between the two readings that bracket it.

    The charge levels off on the early side within the swept levels at ff, so the zero is
    taken between its neighbours rather than off a line through all of them; without a
    bracket the two readings nearest zero charge are carried on. A ring late by a positive
    offset needs a faster ring, so with kvco negative the charge must fall as the offset
    grows; a line through the readings that rises means a detector of the wrong sign.
    """
    offsets = measure._vector("offsets", offsets, 3)
    steps = measure._vector("steps", steps, 3)
    measure._same_length(offsets=offsets, steps=steps)
    if np.ptp(offsets) < 2e-12:
        raise measure.MeasureError("the offsets span %.2f ps, too little for a line" % (np.ptp(offsets) * 1e12))
    slope, intercept = np.polyfit(offsets, steps, 1)
    if not slope * kvco > 0:
        raise measure.MeasureError("the pulse step %s with a later ring, the wrong sense for a"
                                   " Kvco of %.3g Hz/V" % ("rises" if slope > 0 else "stays", kvco))
    order = np.argsort(offsets)
    x, y = offsets[order], steps[order]
    crossing = np.flatnonzero(np.sign(y[:-1]) != np.sign(y[1:]))
    if crossing.size:
        pair = [crossing[0], crossing[0] + 1]
    else:
        pair = sorted(np.argsort(np.abs(y))[:2])
    (x0, x1), (y0, y1) = x[pair], y[pair]
    if x1 - x0 < 0.5e-12 or y1 == y0:
        raise measure.MeasureError("the readings nearest the zero are too close to carry on")
    local = (y1 - y0) / (x1 - x0)
    residual = steps - (slope * offsets + intercept)
    return {"zero_s": float(x0 - y0 / local), "slope_per_s": float(local),
            "line_zero_s": float(-intercept / slope),
            "residual_s": float(np.sqrt(np.mean(residual ** 2)) / abs(slope))}


def analyse_step(vdd, wave, placed, step_at, delay):
    """Lock, settling and power of a run whose reference steps earlier at edge step_at.

    delay is the lock delay the run was started at. The lock point is the mean offset of the
    last PRE_MEAN cycles before the step, and settling is read against it.
    """
    ref_edges = measured_ref_edges(vdd, wave, placed)
    offsets = measure.phase_offsets(ref_edges, wave["ring_edges"], T_RING) - delay
    if step_at < PRE_MEAN + 2:
        raise measure.MeasureError("%d cycles before the step hold no lock point" % step_at)
    status = measure.lock_status(offsets, window=LOCK_WINDOW, tol=SETTLE_TOL)
    before = offsets[:step_at]
    after = offsets[step_at:]
    lock = float(np.mean(before[-PRE_MEAN:]))
    # an unsettled run reports its whole length after the step and settled = 0
    since_step = ref_edges[step_at:] - ref_edges[step_at]
    try:
        settle, settled = measure.settle_time(since_step, after, lock, SETTLE_TOL), 1
    except measure.MeasureError:
        settle, settled = since_step[-1], 0
    t_stop = ref_edges[-1]
    freq = measure.frequency(wave["ring_edges"][(wave["ring_edges"] >= ref_edges[-LOCK_WINDOW])
                                                & (wave["ring_edges"] <= t_stop)])
    result = {
        "locked": int(status["locked"] and settled),
        "hold_error_ps": status["hold_error"] * 1e12,
        "drift_ps": status["drift"] * 1e12,
        "freq_error_ppm": (freq / F_TARGET - 1) * 1e6,
        "lock_error_ps": lock * 1e12,
        "pre_step_move_ps": (lock - np.mean(before[2:2 + PRE_MEAN // 2])) * 1e12,
        "final_from_lock_ps": (status["mean"] - lock) * 1e12,
        "step_ps": (after[0] - lock) * 1e12,
        "settle_ns": settle * 1e9,
        "settled": settled,
        "offsets_ps": [float(x) * 1e12 for x in offsets],
        "trajectory_ps": [float(x - lock) * 1e12 for x in after],
        "step_at": step_at,
    }
    result.update(power_and_quadrature(vdd, wave, ref_edges[-LOCK_WINDOW // 2], ref_edges[-1]))
    return result


def analyse_check(vdd, wave, placed, kvco, d_lock, step_at):
    """Count, correction and its sign after a step from the lock held before edge step_at.

    The lock point is the mean offset of the last PRE_MEAN cycles before the step, and the
    correction is how far the ring came back towards it over the cycles after the step.
    """
    t = wave["time"]
    ref_edges = measured_ref_edges(vdd, wave, placed)
    if step_at < PRE_MEAN or ref_edges.size - step_at < 3:
        raise measure.MeasureError("a check needs %d cycles before its step and two after it" % PRE_MEAN)
    offsets = measure.phase_offsets(ref_edges, wave["ring_edges"], T_RING) - d_lock
    lock = float(np.mean(offsets[step_at - PRE_MEAN:step_at]))
    after = offsets[step_at:] - lock
    cycles = after.size - 1
    edges = ref_edges[step_at:]

    # divided edges in the cycles after the step, and ring edges a divided period
    div_edges = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
    inside = div_edges[(div_edges >= edges[0]) & (div_edges < edges[-1])]
    ring = wave["ring_edges"]
    ring_per_div = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(inside[:-1], inside[1:])]
    if not ring_per_div:
        raise measure.MeasureError("fewer than two divided edges in %d reference cycles" % cycles)

    # vctrl just before the first and the last pulse
    vctrl = np.interp(edges - 2e-12, t, wave["v(xtop.vctrl)"])
    move = vctrl[-1] - vctrl[0]

    # ring late (positive offset) needs a faster ring: kvco times the step must be positive
    steps = pulse_steps(t, wave["v(xtop.xfilter.c2)"], edges[:SIGN_PULSES])
    step = float(np.mean(steps))
    sign_ok = int(after[0] != 0 and np.all(np.sign(kvco * steps) == np.sign(after[0])))
    # whatever the loop was still following before the step goes on after it, so its trend
    # over the held cycles is taken out of the correction
    held = offsets[step_at - PRE_MEAN:step_at]
    trend = float(np.polyfit(np.arange(PRE_MEAN), held, 1)[0])
    result = {
        "cycles": cycles,
        "div_edges": int(inside.size),
        "ring_per_div": float(np.mean(ring_per_div)),
        "count_ok": int(inside.size == cycles and all(n == N_LOOP for n in ring_per_div)),
        "lock_error_ps": lock * 1e12,
        "pre_step_move_ps": float(held[-1] - held[0]) * 1e12,
        "hold_span_ps": float(np.max(held) - np.min(held)) * 1e12,
        "offset_first_ps": after[0] * 1e12,
        "offset_last_ps": after[-1] * 1e12,
        "pre_step_trend_ps": trend * 1e12,
        "correction_ps": (after[0] - after[-1] + trend * cycles) * 1e12,
        "vctrl_move_mv": move * 1e3,
        "pulse_step_mv": step * 1e3,
        "sign_ok": sign_ok,
        "offsets_ps": [float(x) * 1e12 for x in offsets],
    }
    result.update(power_and_quadrature(vdd, wave, edges[2], edges[-1]))
    return result


# fit and model

def read_fit(args, corner):
    """The fit dict: from benches/fit.py at this corner, or from a file or the command line."""
    if args.fit:
        return json.loads(Path(args.fit).read_text()), "file %s" % args.fit
    if args.band is not None:
        if args.vctrl is None or args.kvco is None or args.d_lock is None:
            raise MissingPiece("--band needs --vctrl, --kvco and --d-lock")
        return ({"corner": corner.name, "band_4g": args.band, "vctrl_4g": args.vctrl,
                 "kvco_4g": args.kvco, "lock_delay_s": args.d_lock}, "command line")
    fit = fit_module()
    started = spice.cpu_seconds()
    found = fit.measure(corner, settling=True)
    found["cpu_s"] = spice.cpu_seconds() - started
    (corner.folder / "fit.json").write_text(json.dumps(found, indent=1, default=float))
    return found, "benches/fit.py"


def check_fit(fit):
    missing = [k for k in ("band_4g", "vctrl_4g", "kvco_4g", "lock_delay_s") if k not in fit]
    if missing:
        raise MissingPiece("fit lacks %s" % ", ".join(missing))
    if not 0 <= int(fit["band_4g"]) <= 31:
        raise ValueError("band %r is outside 0 to 31" % fit["band_4g"])
    if not float(fit["kvco_4g"]) < 0:
        raise ValueError("Kvco %r is not negative" % fit["kvco_4g"])
    if not 0 < float(fit["lock_delay_s"]) < T_REF / 2:
        raise ValueError("lock delay %r s is not inside half a reference period" % fit["lock_delay_s"])
    fit["band_4g"] = int(fit["band_4g"])


def behavioural_model():
    model = load_module("behavioural", ROOT / "model/behavioural.py")
    if not hasattr(model, "settle_after_step"):
        raise MissingPiece("model/behavioural.py has no settle_after_step")
    return model


def model_settle(corner, fit):
    """The behavioural model after the same 15 ps phase step at the fit's gm code, run for MODEL_RUN."""
    model = behavioural_model()
    folder = corner.folder / ("model_gm%d" % fit["gm_code"])
    run = model.settle_after_step(fit, fit["gm_code"], PHASE_STEP, folder=folder, run_s=MODEL_RUN)
    if not run["locked"] or not run["settled"]:
        raise spice.SimError("the model did not settle and hold lock after the phase step")
    return run


def model_correction(corner, fit, start_s):
    """How far the model's loop pulls a ring start_s late back towards lock in CHECK_CYCLES."""
    model = behavioural_model()
    folder = corner.folder / ("model_check_gm%d" % fit["gm_code"])
    run = model.settle_after_step(fit, fit["gm_code"], start_s, folder=folder,
                                  run_s=LOCK_WINDOW * T_REF)
    errors, at = run["errors_s"], run["step_at"]
    return errors[at] - errors[at + CHECK_CYCLES]


def model_trajectory(run):
    """The model's errors from the step on, against the lock point it held before it."""
    return [e - run["lock_error_s"] for e in run["errors_s"][run["step_at"]:]]


def settling_diff_pct(model_s, transistor_s):
    model_s = measure._scalar("model settling time", model_s, positive=True)
    transistor_s = measure._scalar("transistor settling time", transistor_s, positive=True)
    return abs(model_s - transistor_s) / transistor_s * 100


def trajectory_rms_pct(model_s, transistor_s, step=PHASE_STEP):
    """The rms difference of two error trajectories over their common cycles, in % of the step."""
    model_s = measure._vector("model trajectory", model_s, LOCK_WINDOW)
    transistor_s = measure._vector("transistor trajectory", transistor_s, LOCK_WINDOW)
    count = min(model_s.size, transistor_s.size)
    difference = model_s[:count] - transistor_s[:count]
    return float(np.sqrt(np.mean(difference ** 2)) / measure._scalar("step", step, positive=True) * 100)


def check_ratio_limits(path=ROOT / "signoff/tether.toml", row="loop_check_ratio"):
    """Limits of the check's correction ratio, from its own row in the sign-off configuration.

    The transistor loop holds lock only where its correction lies within them (design review
    K1), so the lock rows read the same limits that the ratio's row judges.
    """
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise MissingPiece("cannot read %s: %s" % (path, err)) from None
    rows = [spec for spec in config.get("spec", []) if spec.get("name") == row]
    if len(rows) != 1 or not {"min", "max"} <= set(rows[0]):
        raise MissingPiece("%s holds no single row %s with min and max" % (path, row))
    low, high = float(rows[0]["min"]), float(rows[0]["max"])
    if not low < high:
        raise MissingPiece("row %s has min %g not below max %g" % (row, low, high))
    return low, high


def correction_ratio(transistor_s, model_s):
    """The transistors' correction over the check's cycles over the model's from the same start."""
    transistor_s = measure._scalar("transistor correction", transistor_s)
    model_s = measure._scalar("model correction", model_s)
    if model_s <= 0:
        raise measure.MeasureError("the model moved the ring %.2f ps away from lock" % (-model_s * 1e12))
    return transistor_s / model_s


# figures

HELPER_FIGURES = ("pull_ppm", "release_error_ppm", "start_error_ppm", "end_error_ppm", "first_div_late_ps",
                  "c1_move_mv", "div_edges", "cpu_s", "max_step_ps")
STEP_FIGURES = ("start_freq_error_ppm", "locked", "hold_error_ps", "drift_ps", "freq_error_ppm",
                "lock_error_ps", "pre_step_move_ps", "final_from_lock_ps", "step_ps", "settle_ns",
                "settled", "quad_error_deg", "quad_steady", "vctrl_v", "cal_runs", "max_step_ps",
                "post_cycles", "zero_delay_ps", "zero_shift_ps", "zero_slope_ac_per_ps",
                "zero_sweeps", "cpu_s")
CHECK_FIGURES = ("freq_error_ppm", "div_edges", "ring_per_div", "count_ok", "lock_error_ps",
                 "pre_step_move_ps", "hold_span_ps", "pre_step_trend_ps", "offset_first_ps", "offset_last_ps", "correction_ps", "vctrl_move_mv",
                 "pulse_step_mv", "sign_ok", "quad_error_deg", "quad_steady", "vctrl_v", "cal_runs",
                 "zero_delay_ps", "zero_shift_ps", "zero_slope_ac_per_ps", "cpu_s")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--direct", action="store_true",
                        help="the whole settling run on transistors, in place of the two runs")
    parser.add_argument("--fit", help="fit dict as JSON, in place of benches/fit.py")
    parser.add_argument("--band", type=int, help="band code, in place of the fit")
    parser.add_argument("--vctrl", type=float, help="vctrl for 4.0 GHz with --band")
    parser.add_argument("--kvco", type=float, help="Kvco at 4.0 GHz in Hz/V with --band")
    parser.add_argument("--d-lock", type=float, help="ref edge to lock crossing, seconds, with --band")
    parser.add_argument("--gm-code", type=int, help="gm code, with --band; with a fit, one of the"
                        " codes the logic sets, run alone")
    parser.add_argument("--runs", help="runs to make, of step, check and helper (default all"
                        " three, and step alone with --direct); leaving out step or check gives"
                        " no lock figure, and helper starts from the check's calibration")
    args = parser.parse_args()
    if args.runs is None:
        args.runs = "step" if args.direct else "step,check,helper"
    runs = set(args.runs.split(","))
    if not runs or runs - {"step", "check", "helper"}:
        parser.error("--runs takes step, check and helper")
    if "helper" in runs and "check" not in runs:
        parser.error("the helper run starts from the check's calibration, so it needs check")

    started = time.time()
    corner = spice.Corner()
    ratio_low, ratio_high = check_ratio_limits()
    missing = []
    figures = {}

    fit, source = read_fit(args, corner)
    check_fit(fit)
    print("fit from %s: band %d, vctrl %.4f V, Kvco %.3f GHz/V, lock delay %.1f ps"
          % (source, fit["band_4g"], fit["vctrl_4g"], fit["kvco_4g"] * 1e-9,
             fit["lock_delay_s"] * 1e12), file=sys.stderr)
    if "cpu_s" in fit:
        figures["fit_cpu_s"] = fit["cpu_s"]

    # gm codes the logic sets at this corner
    if args.band is not None:
        if args.gm_code is None:
            raise MissingPiece("--band needs --gm-code")
        codes = (args.gm_code,)
        fit["lock_delays"] = {args.gm_code: fit["lock_delay_s"]}
    else:
        codes, count = fit_codes(fit)
        if args.gm_code is not None:
            if args.gm_code not in codes:
                raise ValueError("gm code %d is not one that the logic sets here (%s)"
                                 % (args.gm_code, ", ".join(map(str, codes))))
            codes = (args.gm_code,)
        figures["kvco_count"] = count
        # a fit file that the bench wrote (fit_codes.json) already holds every code's gain
        stored = {int(code): value for code, value in fit.get("lock_delays", {}).items()}
        if args.fit and set(codes) <= set(stored):
            fit["lock_delays"] = stored
            fit["kpd"] = {int(code): value for code, value in fit.get("kpd", {}).items()}
        else:
            started_gain = spice.cpu_seconds()
            add_gains(corner, fit, codes)
            figures["gain_cpu_s"] = spice.cpu_seconds() - started_gain
    figures["gm_code_low"], figures["gm_code_high"] = min(codes), max(codes)
    fits = [at_code(fit, code) for code in codes]
    for each in fits:
        figures["lock_delay_gm%d_ps" % each["gm_code"]] = each["lock_delay_s"] * 1e12
        if each["gm_code"] in fit.get("kpd", {}):
            figures["kpd_gm%d_ua_per_rad" % each["gm_code"]] = fit["kpd"][each["gm_code"]] * 1e6
    if len(codes) > 1:
        print("the count of %.2f lies within its error of a rounding point, so the logic may set"
              " gm code %s: every run is made at each" % (count, " or ".join(map(str, codes))),
              file=sys.stderr)
    (corner.folder / "fit_codes.json").write_text(json.dumps(fit, indent=1, default=float))
    results = {"fit_source": source, "gm_codes": list(codes)}

    # the model first, whose settling sets how long each settling run goes on
    models = {}
    started_model = spice.cpu_seconds()
    for each in fits:
        # the model's own errors are RuntimeErrors, as the simulator's are
        try:
            models[each["gm_code"]] = model_settle(corner, each)
        except RuntimeError as err:
            missing.append("model at gm code %d: %s" % (each["gm_code"], err))
    model_cpu = spice.cpu_seconds() - started_model
    for code, run in models.items():
        figures["m_gm%d_settle_ns" % code] = run["settle_s"] * 1e9
        figures["m_gm%d_final_from_lock_ps" % code] = (run["final_error_s"] - run["lock_error_s"]) * 1e12

    # phase step: direct on transistors, or with behavioural ring and divider
    if args.direct:
        global MAX_STEPS
        MAX_STEPS = DIRECT_STEPS
        prefix, stand_ins = "d_", []
    else:
        prefix, stand_ins = "s_", SETTLING_STAND_INS
    steps = {}
    if "step" in runs:
        steps, shared_cpu = settling_runs(corner, stand_ins, fits, prefix.rstrip("_"),
                                          {code: run["settle_s"] for code, run in models.items()})
        figures[prefix + "cal_cpu_s"] = shared_cpu
        for code, step in steps.items():
            results["%srun_gm%d" % (prefix, code)] = step
            # the clock buffers are stand-ins in the settling run, so its quadrature means nothing
            figures.update({"%sgm%d_%s" % (prefix, code, key): step[key] for key in STEP_FIGURES
                            if "clkbuf" not in stand_ins or not key.startswith("quad")})

    # ten cycles on transistors at the highest code, whose tail draws the most power
    check = None
    if "check" in runs:
        # the settling run's zero at the same code centres the check's sweep
        last = steps.get(fits[-1]["gm_code"])
        check, check_cal = check_run(corner, fits[-1], last["zero_shift_ps"] * 1e-12 if last else 0.0)
        results["t_run"] = check
        figures["t_gm_code"] = fits[-1]["gm_code"]
        figures.update({"t_" + key: check[key] for key in CHECK_FIGURES})
        started_model = spice.cpu_seconds()
        try:
            fitted = model_correction(corner, fits[-1], check["offset_first_ps"] * 1e-12)
            figures["m_check_correction_ps"] = fitted * 1e12
            figures["check_ratio"] = correction_ratio(check["correction_ps"] * 1e-12, fitted)
        except RuntimeError as err:
            missing.append("model correction of the check: %s" % err)
        model_cpu += spice.cpu_seconds() - started_model

    # the helper's pump closed around the transistor ring, gm off
    if "helper" in runs:
        pulled = helper_run(corner, fits[-1], check_cal)
        results["h_run"] = pulled
        print("helper run: ring %+.0f ppm before the release, then %s ppm over each reference cycle;"
              " first div edge %.0f ps after the reference, C1 moved %+.3f mV"
              % (pulled["release_error_ppm"], " ".join("%+.0f" % e for e in pulled["cycle_error_ppm"]),
                 pulled["first_div_late_ps"], pulled["c1_move_mv"]), file=sys.stderr)
        figures.update({"h_" + key: pulled[key] for key in HELPER_FIGURES})

    # lock rows and power, the worse over the codes
    if args.direct and steps:
        figures["locked"] = min(step["locked"] for step in steps.values())
        figures["power_mw"] = max(step["power_mw"] for step in steps.values())
    elif not steps or check is None:
        missing.append("only the %s run was made, so there is no lock figure" % args.runs)
    else:
        if "check_ratio" not in figures:
            missing.append("no correction ratio of the check, so its lock cannot be judged")
        else:
            figures["t_held"] = int(check["hold_span_ps"] <= SETTLE_TOL * 1e12)
            figures["t_ratio_ok"] = int(ratio_low <= figures["check_ratio"] <= ratio_high)
            figures["locked"] = int(all(step["locked"] for step in steps.values())
                                    and check["count_ok"] and figures["t_held"]
                                    and figures["t_ratio_ok"])
        figures["power_mw"] = check["power_mw"]
    print("logic lock: not judged here. The logic waits %d reference cycles for the bias after"
          " reset and then needs %d more to declare lock, while the transistor run has %d, so no"
          " loop.logic_locked figure is printed and the logic is not in these runs"
          % (LOGIC_BIAS_CYCLES, LOGIC_LOCK_CYCLES, CHECK_CYCLES), file=sys.stderr)

    # model against the settling run at each code, both against their own pre-step lock
    differences = []
    for each in fits:
        code = each["gm_code"]
        if code not in models:
            continue
        if code not in steps:
            missing.append("no settling run at gm code %d to compare with the model" % code)
            continue
        step = steps[code]
        figures["trajectory_rms_pct_gm%d" % code] = trajectory_rms_pct(
            model_trajectory(models[code]), [x * 1e-12 for x in step["trajectory_ps"]])
        if step["settled"]:
            difference = settling_diff_pct(models[code]["settle_s"], step["settle_ns"] * 1e-9)
            figures["settling_diff_pct_gm%d" % code] = difference
            differences.append(difference)
        else:
            missing.append("the settling run at gm code %d never settled, so there is no"
                           " settling time to compare" % code)
    figures["m_cpu_s"] = model_cpu
    if differences and len(differences) == len(fits):
        figures["settling_diff_pct"] = max(differences)
    rms = [figures["trajectory_rms_pct_gm%d" % each["gm_code"]] for each in fits
           if "trajectory_rms_pct_gm%d" % each["gm_code"] in figures]
    if rms and len(rms) == len(fits):
        figures["trajectory_rms_pct"] = max(rms)

    (corner.folder / "loop_result.json").write_text(json.dumps(results, indent=1, default=float))
    figures["cpu_s"] = spice.cpu_seconds()
    figures["wall_s"] = time.time() - started
    for key, value in figures.items():
        spice.emit(key, value)
    if missing:
        raise MissingPiece("; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.MeasureError, ValueError, KeyError) as err:
        print("loop bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
