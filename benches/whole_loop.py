"""Whole tether-clock loop on transistors at one corner, started near lock."""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 250e6
N_LOOP = 16
F_TARGET = N_LOOP * F_REF
T_REF = 1 / F_REF
T_RING = 1 / F_TARGET
GM_CODE = 4
START_ERROR = 15e-12
SETTLE_RUN = 200e-9
MAX_STEPS = (4e-12, 3e-12)
RING_SETTLE = 20e-9
FREQ_TOL = 300e-6
SETTLE_TOL = 2e-12
SUPPLY_RAMP = 0.5e-9
CELLS = ["ring", "clkbuf", "pulser", "sampler", "gm", "filter",
         "divider", "pfd", "cp", "slipdet", "bias"]


def load_model():
    """model/loop.py, loaded by path so that it cannot clash with a bench module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_model", ROOT / "model/loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def top_netlist(corner, stand_ins):
    """The SPICE top with any behavioural stand-ins swapped in by name."""
    lines = (ROOT / "loop/tether.sp").read_text().splitlines()
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in stand_ins:
            words[-1] += "_b"
            line = " ".join(words)
        out.append(line)
    path = corner.folder / "tether_top.sp"
    path.write_text("\n".join(out) + "\n")
    return path


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def deck(corner, top, band, vctrl, gm_on, t_first, t_stop, stand_ins, name, max_step):
    """One transient of the whole loop.

    The whole loop has no operating point that ngspice finds reliably (the bias core and the
    latched ring stages), so every run starts from zero with a supply ramp and uic.
    """
    # high pins follow the supply ramp
    level = {0: "0 0", 1: "vdd 0"}
    controls = {"en": 1, "run": 1, "gm_en": int(gm_on), "cp_en": 0, "rstb": 1,
                "hold": 0, "preset": 0, "vsel0": 0, "vsel1": 0,
                "samp_en": 1, "pre_en": 0}
    controls.update({"band%d" % k: b for k, b in enumerate(bits(band, 5))})
    controls.update({"gm%d" % k: b for k, b in enumerate(bits(GM_CODE, 3))})
    controls.update({"n%d" % k: b for k, b in enumerate(bits(N_LOOP, 5))})
    sources = "\n".join("v%s %s %s" % (pin, pin, level[value])
                        for pin, value in controls.items())
    pins = ("ref en run gm_en cp_en rstb hold preset vsel0 vsel1 samp_en pre_en band0 band1 band2 band3 band4 "
            "gm0 gm1 gm2 n0 n1 n2 n3 n4 ck_i ck_ib ck_q ck_qb refb div lead quad")
    behavioural = ".include %s" % (ROOT / "loop/behavioural.sp") if stand_ins else ""
    # reference held low until the ring has settled, then 20 ps edges through 100 ohm into
    # 20 fF of routing; without the capacitor the node is so stiff that trap rings on it
    edge = 20e-12
    ref = "vrefsrc refsrc 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" % (
        t_first - edge / 2, edge, edge, T_REF / 2 - edge, T_REF)
    kick = ("v(xtop.ph0)=0 v(xtop.ph4)={vdd} v(xtop.ph2)={vdd} v(xtop.ph6)=0"
            if "ring" not in stand_ins else "v(xtop.xring.x)=1 v(xtop.xring.y)=0")
    return f"""
.include {top}
.include {ROOT / 'loop/clock_tree_load.sp'}
{behavioural}
.options method=gear klu
vsupply vdd 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})
{ref}
rref refsrc ref 100
cref ref 0 20f
{sources}
xtop vdd 0 {pins} tether
xload_i ck_i 0 clock_tree_load
xload_ib ck_ib 0 clock_tree_load
xload_q ck_q 0 clock_tree_load
xload_qb ck_qb 0 clock_tree_load
.ic v(xtop.vctrl)={vctrl:.6f} v(xtop.iin)={vctrl:.6f} {kick}
.ic {filter_ic(vctrl, stand_ins)}
.save v(ref) v(xtop.ph0) v(xtop.ph4) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb) v(xtop.vctrl) i(vsupply) v(quad) v(lead)
.tran 1p {t_stop:.6g} 0 {max_step:.3g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(ref) v(xtop.ph0) v(xtop.ph4) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb) v(xtop.vctrl) i(vsupply) v(quad) v(lead)
.endc
"""


def filter_ic(vctrl, stand_ins):
    nodes = ["xtop.xfilter.mid"] if "filter" in stand_ins else ["xtop.xfilter.c1", "xtop.xfilter.c2"]
    return " ".join("v(%s)=%.6f" % (node, vctrl) for node in nodes)


def simulate(corner, top, band, vctrl, gm_on, t_first, t_stop, stand_ins, name):
    """One run, retried once with a shorter step if the first stops on a timestep error."""
    for max_step in MAX_STEPS:
        try:
            spice.run(corner, name, deck(corner, top, band, vctrl, gm_on, t_first, t_stop,
                                         stand_ins, name, max_step))
            break
        except spice.SimError as err:
            if "timestep too small" not in str(err).lower() or max_step == MAX_STEPS[-1]:
                raise
            print("%s: timestep too small at a %.0f ps step, rerun at %.0f ps"
                  % (name, max_step * 1e12, MAX_STEPS[-1] * 1e12), file=sys.stderr)
    wave = spice.read_wrdata(corner.folder / (name + ".dat"))
    wave["max_step"] = max_step
    t = wave["time"]
    diff = wave["v(xtop.ph0)"] - wave["v(xtop.ph4)"]
    wave["ring_edges"] = measure.crossings(t, diff, 0.0, "rise")
    return wave


def ring_frequency(wave, t0, t1):
    edges = wave["ring_edges"]
    edges = edges[(edges >= t0) & (edges <= t1)]
    return measure.frequency(edges)


def calibrate(corner, top, band, vctrl, stand_ins, kvco):
    """Find the vctrl for 4.0 GHz in the loop itself, open loop, by secant steps."""
    t_stop = RING_SETTLE + 6e-9
    points = []
    v = vctrl
    for step in range(5):
        if not 0.05 < v < 0.65:
            raise spice.SimError("no vctrl near %.3f V gives 4.0 GHz in band %d" % (vctrl, band))
        wave = simulate(corner, top, band, v, False, 1.0, t_stop, stand_ins, "open%d" % step)
        f = ring_frequency(wave, RING_SETTLE - 6e-9, t_stop)
        points.append((v, f))
        if abs(f / F_TARGET - 1) < FREQ_TOL:
            return v, f, wave, points
        slope = kvco
        if len(points) >= 2 and points[-1][1] != points[-2][1]:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0)
        v = v + (F_TARGET - f) / slope
    raise spice.SimError("open-loop ring stayed %.0f ppm from 4.0 GHz after %d steps"
                         % ((f / F_TARGET - 1) * 1e6, len(points)))


def first_edge_time(wave, d_lock):
    """A reference edge time that puts the ring START_ERROR late against lock."""
    edges = wave["ring_edges"]
    edges = edges[edges >= RING_SETTLE]
    if len(edges) < 4:
        raise spice.SimError("ring did not start in the open-loop run")
    return edges[0] - d_lock - START_ERROR


def run_loop(corner, stand_ins, band, vctrl, kvco, d_lock):
    top = top_netlist(corner, stand_ins)
    v_lock, f_open, wave, points = calibrate(corner, top, band, vctrl, stand_ins, kvco)
    t_first = first_edge_time(wave, d_lock)
    t_stop = t_first + SETTLE_RUN
    wave = simulate(corner, top, band, v_lock, True, t_first, t_stop, stand_ins, "closed")
    return analyse(corner, wave, t_first, t_stop), {"vctrl_lock": v_lock, "f_open": f_open,
                                                   "calibration": points,
                                                   "max_step": wave["max_step"]}


def analyse(corner, wave, t_first, t_stop):
    t = wave["time"]
    t_stop = min(t_stop, t[-1])
    ref_edges = measure.crossings(t, wave["v(ref)"], corner.vdd / 2, "rise")
    # a reference edge at the very end has no ring edge after it
    ref_edges = ref_edges[(ref_edges >= t_first - 1e-12) & (ref_edges <= t_stop - T_RING)]
    ring_edges = wave["ring_edges"]
    offsets = measure.phase_offsets(ref_edges, ring_edges, T_RING)
    window = 20
    tail = offsets[-window:]
    final = float(np.mean(tail))
    t_lock0 = ref_edges[-window]
    freq = ring_frequency(wave, t_lock0, t_stop)
    status = measure.lock_status(offsets, freq, F_TARGET, window=window)
    # an unsettled run reports its whole length and settled = 0
    try:
        settle = measure.settle_time(ref_edges[:len(offsets)] - t_first, offsets, final, SETTLE_TOL)
        settled = 1
    except measure.MeasureError:
        settle, settled = t_stop - t_first, 0
    t0 = t_stop - 40e-9
    power = measure.average_power(t, -wave["i(vsupply)"], np.full_like(t, corner.vdd), t0, t_stop)
    clocks = [measure.crossings(t, wave[name], corner.vdd / 2, "rise")
              for name in ("v(ck_i)", "v(ck_q)", "v(ck_ib)", "v(ck_qb)")]
    clocks = [edges[edges >= t0] for edges in clocks]
    quad_values = wave["v(quad)"][t >= t0]
    return {
        "locked": int(status["locked"]),
        "hold_error_ps": status["hold_error"] * 1e12,
        "freq_error_ppm": status["freq_error_ppm"],
        "start_error_ps": (offsets[0] - final) * 1e12,
        "settle_ns": settle * 1e9,
        "settled": settled,
        "power_mw": power * 1e3,
        "quad_error_deg": measure.quad_error_deg(*clocks),
        "quad_steady": int(np.ptp(quad_values) < corner.vdd / 2),
        "offsets_ps": [float(x) * 1e12 for x in offsets],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", default="",
                        help="comma-separated blocks replaced by their behavioural models")
    parser.add_argument("--band", type=int, help="band code, skipping the ring tuning sweep")
    parser.add_argument("--vctrl", type=float, help="first vctrl guess with --band")
    parser.add_argument("--d-lock", type=float, help="ref edge to lock crossing, seconds")
    args = parser.parse_args()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = set(stand_ins) - set(CELLS)
    if unknown:
        parser.error("no such block: %s" % ", ".join(sorted(unknown)))

    started = time.time()
    corner = spice.Corner()
    figures = {}

    # detector gain from its charge sweep
    if "pulser" in stand_ins or "sampler" in stand_ins or "gm" in stand_ins:
        d_lock = args.d_lock if args.d_lock is not None else 40e-12
        kpd = None
    else:
        import detector
        sweep = detector.charge_sweep(corner, code=GM_CODE)
        offsets, charges, extra = sweep
        current = np.asarray(charges) / T_REF
        radians = np.asarray(offsets) * 2 * np.pi * F_TARGET
        kpd = measure.linear_gain(radians, current, extra["linear_rad"])
        d_lock = extra["lock_delay_s"] if args.d_lock is None else args.d_lock
        figures["kpd_ua_per_rad"] = kpd * 1e6

    # ring tuning for the band that holds 4.0 GHz
    if args.band is not None:
        band, vctrl, kvco = args.band, args.vctrl or 0.3, -2e9
    elif "ring" in stand_ins:
        band, vctrl, kvco = 0, 0.3, -2e9
    else:
        import ring
        tuning = ring.tuning(corner)
        band, vctrl, kvco = tuning["band_4g"], tuning["vctrl_4g"], tuning["kvco_4g"]
        figures["kvco_ghz_per_v"] = kvco * 1e-9
    figures["band"] = band

    result, extra = run_loop(corner, stand_ins, band, vctrl, kvco, d_lock)
    figures["vctrl_lock_v"] = extra["vctrl_lock"]
    figures["max_step_ps"] = extra["max_step"] * 1e12

    if kpd is not None:
        model_loop = load_model()
        filt = model_loop.Filter().scaled(float(corner.params.get("rscale", 1)),
                                          float(corner.params.get("cscale", 1)))
        metrics = model_loop.closed_loop_metrics(kpd, kvco, filt, T_REF)
        figures["model_bw_mhz_n16"] = metrics["bandwidth_hz"] * 1e-6
        figures["model_peaking_db_n16"] = metrics["peaking_db"]

    (corner.folder / "loop_result.json").write_text(json.dumps({**result, **extra}, indent=1))
    for key in ("locked", "hold_error_ps", "freq_error_ppm", "start_error_ps", "settle_ns", "settled",
                "power_mw", "quad_error_deg", "quad_steady"):
        figures[key] = result[key]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = time.time() - started
    for key, value in figures.items():
        spice.emit(key, value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, measure.MeasureError, ValueError) as err:
        print("loop bench failed: %s" % err, file=sys.stderr)
        sys.exit(1)
